# Symbolic cell format (`cells/<cell>.cell`)

One cell per file, one statement per line, `#` starts a comment. Units are um.
The generator (`gen/`, binary `jwgen`) reads it, places the transistors, routes
them and writes GDS and LEF. Errors name `file:line` and what is wrong.

```
cell jw_nand2_1                 # must match the file name
height 1                        # 1 (3.78 um row) or 2 (7.56 um, VSS|VDD|VSS); default 1
inputs A B                      # signal input pins
outputs Y                       # signal output pins
nets n1                         # internal nets; VDD and VSS always exist
# name kind          d=   g=  s=   b=   w=    l=    col=  row=
mos MN0 sg13_hv_nmos d=Y  g=A s=n1 b=VSS w=0.50 l=0.45 col=0
mos MN1 sg13_hv_nmos d=n1 g=B s=VSS b=VSS w=0.50 l=0.45 col=1
mos MP0 sg13_hv_pmos d=Y  g=A s=VDD b=VDD w=0.86 l=0.40 col=0
mos MP1 sg13_hv_pmos d=Y  g=B s=VDD b=VDD w=0.86 l=0.40 col=1
```

* `mos NAME KIND key=value...`: `KIND` is `sg13_hv_nmos` or `sg13_hv_pmos`.
  `d g s b` are nets, `w` `l` in um. `col` is the column the designer drew; the
  placer starts from this order and may reorder columns and flip source/drain to
  share diffusion. `row` (0 default) selects the half of a double-height cell:
  row 0 is the lower half, row 1 the upper (mirrored) half.
* Body: nmos body must be `VSS`, pmos body `VDD` (cells are self-tapped).
* Limits (from `tech/sg13g2_hv.rules` and the template): nmos `l >= 0.45`,
  pmos `l >= 0.40`; a gate up to 0.58 um long fits the 0.96 um column pitch, a longer one
  (up to 3.46 um) widens its column by 0.96 um steps; nmos `0.30 <= w <= 0.52`, pmos `0.30 <= w <= 0.86` per finger. Larger devices are
  written as parallel fingers (several `mos` lines with the same nets).
* `block Metal1 tracks T...` takes Metal1 tracks (1..7, 1..16 in a double-height cell, as
  numbered in docs/template.md) away from the router in the whole cell. It exists for the
  fault tests (`make faults`): a cell that cannot be routed then, or whose gate or strip would
  need a blocked track, fails with the nets named and nothing written.
* `width N` sets a device-less cell's width in sites (fill cells);
  `kind tap` marks the well-tap cell (extra substrate and well ties).
* `outputs` and `inputs` set the cell's port order (specification section 6, `port_order`):
  the outputs, then the inputs, as listed here, then VDD and VSS. The LEF writes its PINs in
  it, the Verilog its module ports; the hand CDL's .SUBCKT line must hold it, and the LVS step
  (`signoff/lvs_cell.sh`) fails a schematic that does not.
* Every pin must be a net used by a device (except on tie/fill/tap cells),
  every net used must be declared (`inputs`, `outputs`, `nets`, `VDD`, `VSS`).
