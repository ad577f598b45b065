* bench-side supply: bond wire and package, outside the macro
.subckt package_supply EXT VDD
lpkg EXT mid 1n
rpkg mid VDD 0.5
.ends package_supply
