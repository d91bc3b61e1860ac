# Characterisation runs

Two failures met while the characterisation runs were brought up, with their causes and fixes.

## A loop variable in a wrdata file name

The delay deck loops over the overdrives with `foreach od ...` and first wrote each transient with `wrdata delay_$od.txt`. ngspice read `$od.txt` as one variable name and stopped with "od.txt: no such variable" on every pass. The name must be closed with braces, `delay_{$od}.txt`, as benches/recovery.sp does with `{$code}`.

## Extracted netlists older than the layout

The runs take the drawn blocks from the netlists that `signoff extract` writes, and refuse one that is older than its GDS file. The trim DAC's GDS was rewritten by `make layout` while the runs were being tried, so every run stopped there. Extracting again gave a netlist equal to the one before, byte for byte, and the runs went on. The check stays, because a netlist from an older layout would give figures that no longer describe the drawn block, and the extraction takes only seconds.
