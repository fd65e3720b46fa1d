* simulation view of the sequencer for ngspice: rtl/sequencer.sv in Icarus through d_cosim

.subckt sequencer vdd vss clk en overload guard phi_a phi_b phi_ra phi_rb ready

* inputs at half supply, with no undefined band: an x on clk would count as an edge
ain [%vd(clk vss) %vd(en vss) %vd(overload vss) %vd(guard vss)] [clk_d en_d overload_d guard_d]
+ sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10

* power-up reset
* Icarus resets on an edge of en where the cells reset on its level, and d_cosim starts its
* outputs low: a falling ramp at power-up gives en an early edge and holds the reset requests
* high through the operating point until the registers drive them.
vpor por vss pwl(0 {vdd} 1n {vdd} 11n 0)
apor_early [%vd(por vss)] [por_early] sequencer_por_early
apor_late [%vd(por vss)] [por_late] sequencer_por_late
.model sequencer_por_early adc_bridge in_low={0.75*vdd} in_high={0.75*vdd} rise_delay=1e-12 fall_delay=1e-12
.model sequencer_por_late adc_bridge in_low={0.25*vdd} in_high={0.25*vdd} rise_delay=1e-12 fall_delay=1e-12
aen_or [en_d por_early] en_v sequencer_or
ara_or [phi_ra_q por_late] phi_ra_d sequencer_or
arb_or [phi_rb_q por_late] phi_rb_d sequencer_or
.model sequencer_or d_or rise_delay=1e-12 fall_delay=1e-12

* delay: clock to output of a sky130_fd_sc_hd flop
aseq [clk_d en_v overload_d guard_d] [phi_a_d phi_b_d phi_ra_q phi_rb_q ready_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=4e-10

aout [phi_a_d phi_b_d phi_ra_d phi_rb_d ready_d]
+ [%vd(phi_a vss) %vd(phi_b vss) %vd(phi_ra vss) %vd(phi_rb vss) %vd(ready vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=1e-9 t_fall=1e-9
.ends sequencer
