hop_ramp sampling network, held sample of a -1 dBFS sine at 15/32 of 20 MS/s
.param frequency=9.375e6
.param phase=0.3
.include ../spice/sampling_network.spice
.include ../spice/load_replica.spice
.include sequencer.inc
.include references.inc
.include sampling.inc
.end
