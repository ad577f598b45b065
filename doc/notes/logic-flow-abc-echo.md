# Synthesis hang with TERM unset

## Failure

`bash .ci/run` on a clean clone in /work/ciclone, started with `env -i` (so TERM was unset), stopped in the flow bench. Yosys sat in its ABC pass with no CPU time, blocked on a read from yosys-abc, and yosys-abc sat in readline waiting for its next command. signoff ended the bench after 30 minutes and failed flow_routed, flow_slack_slow and flow_slack_fast. Two clean-clone runs failed the same way.

The flow then wrote its yosys-abc folders under TMPDIR inside $SIGNOFF_DIR, so the abc command line carried a path of about 60 characters and passed 80 columns. yosys-abc reads its commands through readline. With TERM unset or dumb, readline scrolls a line wider than 80 columns sideways and echoes it cut, starting with a carriage return and "<". Piping a 105-character echo command into yosys-abc shows this with TERM unset and with TERM dumb, and not with TERM xterm. Every synthesis run with such a long path and TERM unset or dumb hung. The echo of the hung runs was not captured, and how Yosys's check for the end of an ABC run misreads a cut echo was not traced.

Synthesis alone (`make synth` of the stock flow) in a run folder of the same depth under /work/ci hung under `env -i`, with TERM unset or dumb, and passed with TERM xterm. It also passed with a short TMPDIR. A hand run of flow/run in build/flow passed, because the path there is short.

## Fix

flow/run makes a folder named bowcap-abc-* directly under /tmp for TMPDIR, and removes it after the run. With `env -i`, stdin from /dev/null and SIGNOFF_DIR under /work/ciclone2, flow/run then finished in 104 s with the figures of logic-flow.md and left nothing in /tmp. The run before the fix hung in the same setting.
