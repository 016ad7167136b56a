# Layer RC of flow/block.tcl's parasitic estimates (placement, CTS, repair, global
# route): capacitance per micron fitted to the kit's OpenRCX extraction of the routed
# test block by `make layer-rc` (flow/correlate_rc.py; 1260 nets of
# jw_key_bank_jolt_warden_slow_3p00V_125C.spef), resistance per micron the tech LEF's.
# Units: kohm/um, pF/um.
set_layer_rc -layer Metal2 -resistance 5.1500e-04 -capacitance 3.9188e-04
set_layer_rc -layer Metal3 -resistance 5.1500e-04 -capacitance 3.3034e-04
set_layer_rc -layer Metal4 -resistance 5.1500e-04 -capacitance 3.0910e-04
set_layer_rc -layer Metal5 -resistance 5.1500e-04 -capacitance 3.0910e-04
# before global routing the layer is not known: the length-weighted means
set_wire_rc -signal -resistance 5.1500e-04 -capacitance 3.4116e-04
set_wire_rc -clock -resistance 5.1500e-04 -capacitance 3.4116e-04
