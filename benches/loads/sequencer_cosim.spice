* Sequencer RTL in d_cosim between kit buffer cells
.subckt sequencer_cosim ref pd pre ready vdd vss

* inputs
Xrefbuf refbuf ref vdd vss sg13g2_buf_1
Xpdbuf pdbuf pd vdd vss sg13g2_buf_1
Ainputs [refbuf pdbuf] [refdig pddig] sequencer_adc

* The bridge and d_cosim delays default to 1 ns, so every one is set here.
.model sequencer_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=10p
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p

* d_cosim puts the first node on the vector's top bit: inputs[1] is pd, outputs[1] is ready
Asequencer [pddig refdig] [readydig predig] sequencer_rtl

* outputs
Aoutputs [predig readydig] [prebridge readybridge] sequencer_dac
Xprebuf pre prebridge vdd vss sg13g2_buf_1
Xreadybuf ready readybridge vdd vss sg13g2_buf_1
.ends sequencer_cosim
