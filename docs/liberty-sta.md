# Liberty and OpenSTA

`make liberty` (part of `make`) characterises every logic cell with ngspice on its
**extracted** netlist at typ and wcs (`sim/liberty.py`, recipes per cell in its `CELLS`
table; make fragment `sim/liberty.mk`) and writes `build/lib/urchin_slices_<corner>.lib`.
It also writes `build/lib/urchin_slices.lef`: our SITE (`urchin_slice`, 0.48 x 16.8 um)
and every laid-out cell's macro. It also writes the netlist views `build/lib/urchin_slices.v` (every cell's Verilog model, its power pins GND/VEE/VBIAS behind `ifdef USE_POWER_PINS`, connected through in composed cells), `urchin_slices.cdl` (the LVS netlists) and `urchin_slices.spice` (the simulation netlists), each subcircuit once (`flow/lib_views.py`). The committed copies in `lib/` must be byte-equal to these
(`make views` refreshes them; `tests/views/t_liberty.sh` fails otherwise). How a differential cell becomes Liberty:

- a pair (D/DN, CK/CKN, A/AN in; Q/QN, Y/YN out) is driven and measured as one signal, the
  difference of its two nodes; every delay is taken where the difference crosses zero (the
  library's 50 % thresholds) and every transition between 20 % and 80 % of the differential
  swing. The true pin carries the function and the arcs; the complement input is a pin with
  its own capacitance and no arcs; the complement output has the mirrored arcs (QN's
  cell_rise is Q's cell_fall) and function `IQN` / `!A`;
- NLDM tables over input transition (4, 10, 25 ps) and load (2, 10, 30 fF on each output
  leg to GND; ecl_outbuf also drives its 50 ohm loads); setup and hold as scalars by
  bisection (about 0.6 ps) for rising and falling data; input capacitance from an AC run at
  1 GHz; `cell_leakage_power` is the static power |I(VEE)| x 2.7 V, because the tails and
  followers burn their current always (a latch: 5.5 mW);
- pg_pins GND (primary_power, 0 V), VEE (primary_ground, -2.7 V) and, where the cell uses
  it, VBIAS (internal_power, -1.57 V);
- the tristage flip-flop samples D on the falling edge and shows it at the next rising
  edge: its Liberty is a flip-flop clocked on `!CK` (setup/hold falling) whose Q arc is
  `rising_edge`. ecl_demux12 has no Liberty of its own: OpenSTA times it as a netlist of
  library cells (`flow/sta/ecl_demux12_sta.v`), with ecl_clkbuf standing in for its two
  divided-clock followers. ecl_demux14 likewise (`flow/sta/ecl_demux14_sta.v`,
  `flow/sta/demux.tcl` with `DEMUX=ecl_demux14`): two ecl_div2, one ecl_clkbuf for each pair of followers, the six
  flip-flops and four ecl_outbuf; CKD is a clock generated from CKH's edges 2, 4, 6;
- ecl_div4 holds two state bits, which one Liberty `ff` group cannot state: its Q/QN carry
  the CK->Q arcs (`rising_edge`) and no `function`.

`tests/views/t_liberty.sh` re-simulates one arc per timed cell at each corner off the
table's grid (7 ps, 5 fF) and checks it against the table's lookup within 10 %; a copy
with the latch's CK->Q table halved fails it. `tests/views/t_sta.sh` reads both libraries
in OpenSTA (no warning allowed), times the DEMUX netlist at 10 Gb/s at both corners, and
compares OpenSTA's clock-to-Q of the latch with ngspice on the extracted netlist (7.0 ps
against 6.9 ps typ).
