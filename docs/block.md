# Block flow (`make block`, a prerequisite of `make test`)

`flow/block.mk` runs plain OpenROAD Tcl (`flow/openroad/block.tcl`, no ORFS Makefile) on
`blocks/ecl_block.v` (a DEMUX-like chain plus one instance of every laid-out cell): the
kit's tech LEF, our `SITE` (`build/block/site.lef`, written from the template), every cell
LEF; rows abutted (they share their GND and VEE rails), alternating R0/MX, core origin on a multiple of the row height;
GND/VEE/VBIAS by `global_connect` and `pdn` (Metal1 rail stripes, a VBIAS stripe for each
row orientation, a Metal2/Metal3 ring promoted to pins); placement, `ecl_fill*` fillers,
`global_connect` again; global and detailed routing on Metal2-Metal5; `check_power_grid`
per supply before and after routing; the router's pin-access data per pin
(`flow/openroad/pin_access_report.py`, read from the routed database: pin access is
`detailed_route`'s own first step, with `-min_access_points 2`; a separate `pin_access`
command before it is not reused by the router, which analysed every pin twice and took
the block's route from 131 s to 350 s). The cells' GDS are merged into the routed DEF
(`flow/openroad/merge.py`, the kit's layer map), and the kit's full DRC and LVS run on it,
the reference being the Verilog turned into CDL with the cells' schematics
(`flow/openroad/v2cdl.py`). `flow/openroad/lef_check.py` checks every cell LEF against its
GDS (each pin on its own net's metal, all metal covered by pins and OBS, >= 2 on-grid
Via2 access points per signal pin). Results: `build/block/block.json`, the PNG
`build/block/ecl_block.png`.

The rows abut: every cell keeps pSD and EXTBlock half their spacing from its top and bottom
edges (`SliceRules::edge_keep`), so any two cells share a rail in any orientation; the
abutment array and the block's full DRC check it, and the damage suite's "rule lowered"
class shows the keep is used (a cell rebuilt with pSD_b/EXTB_b halved fails pSD.b/EXTB.b
when abutted).
