* jw_dlhq_1 storage bench on the Magic-extracted (R+C) netlist.
* Placeholders {...} are filled by char/storage/bench.py (stimulus from its schedule).
* {VDD} V, {MODEL}, {TEMP} C (the typ corner of docs/specification.md, section 4); inputs are
* PWL with {SLEW} edges; 5 fF on Q.
.lib {MODELS}/cornerMOShv.lib {MODEL}
.temp {TEMP}
.include {NETLIST}
.option reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear
vdd VDD 0 {VDD}
vss VSS 0 0
vd   D    0 PWL({PWL_D})
vg   GATE 0 PWL({PWL_GATE})
{XDUT}
cq Q 0 5f
.control
tran {TSTEP} {TSTOP} 0 {TMAX}
set wr_singlescale
set wr_vecnames
wrdata {OUT} v(D) v(GATE) v(Q)
.endc
.end
