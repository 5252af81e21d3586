hop_ramp sampling network, held sample of a -1 dBFS sine at 3/32 of 20 MS/s
.param frequency=1.875e6
.param phase=1.1
.include ../spice/sampling_network.spice
.include ../spice/load_replica.spice
.include sequencer.inc
.include references.inc
.include sampling.inc
.end
