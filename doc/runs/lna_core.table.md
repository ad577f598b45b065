Made by `signoff run signoff/lna_core.toml`, verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain of the extracted core, RFIN to MIX at 2.44 GHz, bias pins fed from bench replicas at the typical unit current | at least 20 | 26.047 | dB | ss_125_1v62 | 26.047 | 29.769 | met |
