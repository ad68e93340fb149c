* palmic-preamp wake: the sequencer in Icarus by d_cosim, bridged to the clock, reset and enable drivers and to pd, fast and ready
aadc [clk rst_n en] [dclk drst den] bridge_in
* one threshold: a band of unknown between two would give Icarus a posedge at 0 to x and again at x to 1
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
aseq [dclk drst den] [dpd dfast dready] sequencer
adac [dpd dfast dready] [pdseq fastseq readyseq] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
