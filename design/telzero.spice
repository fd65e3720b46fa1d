.include telzero_amp.spice

.subckt telzero vdd vss inp inn out iref clk en ready
xamp vdd vss inp inn inp out iref phi_a phi_b phi_ra phi_rb overload guard telzero_amp
xsequencer vdd vss clk en overload guard phi_a phi_b phi_ra phi_rb ready sequencer
.ends telzero
