* BEHAVIOURAL RING AND DIVIDERS
* Bench only: these stand in for strobe_ring, strobe_ilfd and strobe_tspc during bring-up, and
* for the oscillator and dividers of the fallback settling run. Each takes the ports of the block
* it replaces. Frequency is linear in VREG through (vreg_a, freq_a) and (vreg_b, freq_b), from the
* transistor ring at the same corner, and the ring's supply current is a resistor on vreg. Each
* output leaves through 200 Ohm: an ideal bridge output straight onto a gate let Newton fail on its
* tiny branch current, and the step collapsed.

.model loop_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model loop_dac dac_bridge(out_low=0 out_high={vdd} t_rise=12e-12 t_fall=12e-12)

.subckt loop_ring_model vdd vreg vss band0 band1 band2 ring_out vreg_a=0.4 freq_a=5.5e9 vreg_b=0.5 freq_b=7.3e9 rload=300
.param slope={(freq_b-freq_a)/(vreg_b-vreg_a)}
Aosc vreg clock loop_osc
.model loop_osc d_osc(cntl_array=[0.3 0.7] freq_array=[{freq_a+slope*(0.3-vreg_a)} {freq_a+slope*(0.7-vreg_a)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Aout [clock] [ring_out_driven] loop_dac
Rout ring_out_driven ring_out 200
Rload vreg vss {rload}
.ends

.subckt loop_ilfd_model vdd vreg vss inj inj_en band0 band1 band2 code0 code1 code2 ilfd_out rload=3000
Ain [inj] [clock] loop_adc
Atoggle next clock NULL NULL half next loop_toggle
.model loop_toggle d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
Aout [half] [ilfd_out_driven] loop_dac
Rout ilfd_out_driven ilfd_out 200
Rload vreg vss {rload}
.ends

.subckt loop_tspc_model vdd vss ck mod0 mod1 div modulus=8
Ain [ck] [clock] loop_adc
Adivide clock divided loop_divide
.model loop_divide d_fdiv(div_factor={modulus} high_cycles={floor(modulus/2)} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
Aout [divided] [div_driven] loop_dac
Rout div_driven div 200
.ends

* Ring, ILFD and TSPC in one, with no conversion between them: the settling run's oscillator
.subckt loop_osc_model vdd vreg vss div vreg_a=0.4 freq_a=5.5e9 vreg_b=0.5 freq_b=7.3e9 rload=300 ratio=16 count0=0
.param slope={(freq_b-freq_a)/(vreg_b-vreg_a)}
Aosc vreg clock loop_osc
.model loop_osc d_osc(cntl_array=[0.3 0.7] freq_array=[{freq_a+slope*(0.3-vreg_a)} {freq_a+slope*(0.7-vreg_a)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Adivide clock divided loop_divide
.model loop_divide d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count={count0} rise_delay=1e-12 fall_delay=1e-12)
Aout [divided] [div_driven] loop_dac
Rout div_driven div 200
Rload vreg vss {rload}
.ends

* Output gate as a plain buffer: the settling run needs ck_out only to count cycles
.subckt loop_gate_model vdd vss ck en rst_n ck_out
Ain [ck] [clock] loop_adc
Aout [clock] [ck_out_driven] loop_dac
Rout ck_out_driven ck_out 200
.ends
