# Block flow (`make block`, a prerequisite of `make test`)

`flow/block.mk` runs plain OpenROAD Tcl (`flow/openroad/block.tcl`, no ORFS Makefile) on
`blocks/ecl_block.v` (a DEMUX-like chain plus one instance of every laid-out cell): the
kit's tech LEF, our `SITE` (`build/block/site.lef`, written from the template), every cell
LEF; rows abutted (they share their GND and VEE rails), alternating R0/MX, core origin on a multiple of the row height
in y and on whole sites in x (44 tracks of 0.42 um are not whole 0.48 um sites: a margin of one
row height beside the core snapped its corner inward, one site short of ecl_demux14);
GND/VEE/VBIAS by `global_connect` and `pdn` (Metal1 rail stripes, a VBIAS stripe for each
row orientation, a Metal2/Metal3 ring promoted to pins); placement, `ecl_fill*` fillers,
`global_connect` again; global and detailed routing on Metal2-Metal5; `check_power_grid`
per supply before and after routing; the router's pin-access data per pin
(`flow/openroad/pin_access_report.py`, read from the routed database: pin access is
`detailed_route`'s own first step, with `-min_access_points 2`; a separate `pin_access`
command before it is not reused by the router, which analysed every pin twice and took
the block's route from 131 s to 350 s (make block, commit 63e2744)). The cells' GDS are merged into the routed DEF
(`flow/openroad/merge.py`, the kit's layer map), and the kit's full DRC and LVS run on it,
the reference being the Verilog turned into CDL with the cells' schematics
(`flow/openroad/v2cdl.py`). `flow/openroad/lef_check.py` checks every cell LEF against its
GDS (each pin on its own net's metal, Metal1 up to TopMetal1, all metal covered by pins and
OBS, >= 2 on-grid Via2 access points per signal pin). A composed cell's power straps are
its GND and VEE pins on TopMetal1 as well; their via stacks (Metal2..Metal5) are OBS, with a
Metal4 track free between two stacks, so that routes still cross the rail bands. A router
keeps only the minimum spacing from an obstruction (LEF `USEMINSPACING OBS`): a wide OBS on
Metal3..Metal5 (a stack's Metal4 and Metal5, the decap's plate) is written larger by what
Mn.e (Mn.f) adds to Mn.b; without it the router ran Metal4 0.235 um beside a stack (M4.e in
the block's DRC). Results: `build/block/block.json`, the PNG `build/block/ecl_block.png`.

The rows abut: every cell keeps pSD and EXTBlock half their spacing from its top and bottom
edges (`SliceRules::edge_keep`), so any two cells share a rail in any orientation; the
abutment array and the block's full DRC check it, and the damage suite's "rule lowered"
class shows the keep is used (a cell rebuilt with pSD_b/EXTB_b halved fails pSD.b/EXTB.b
when abutted).
