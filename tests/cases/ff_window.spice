* ff_window: stand-in flip-flop that stores D at the rising edge of CLK only when D holds its level from setup before the edge to hold after it
* CLK and D are delayed by ideal lines, so that D is sampled setup before and hold after the 50% crossing of CLK.
* When the two samples differ, Q keeps its level, so CLK to Q is the same at every gap that stores.
.subckt ff_window CLK D VGND VNB VPB VPWR Q params: setup=80p hold=30p delay=300p
* delay CLK by delay, and D by delay plus setup and by delay less hold
* Each line sets a breakpoint only where the slope of its input changes by more than 1 MV/s. At the default
* of 1 V/s, noise on a flat input sets breakpoints that multiply, and a run of 9 ns takes minutes.
Tclock CLK VGND clock_late VGND Z0=50 TD={delay} ABS=1e6
Rclock clock_late VGND 50
Tearly D VGND data_early VGND Z0=50 TD={delay + setup} ABS=1e6
Rearly data_early VGND 50
Tlate D VGND data_late VGND Z0=50 TD={delay - hold} ABS=1e6
Rlate data_late VGND 50
* sample both through 100 mS while the late clock is below half of VPWR, each sample held on 1 fF
* The 1 Tohm leaks give each held node a path at DC and droop by 1e-3 of its level in 1 us.
* The conductance falls smoothly over 0.2% of the swing, so the time step follows it and the sample is taken at the crossing.
Bopen sample_on VGND V = (1 - tanh(500 * (V(clock_late) / V(VPWR) - 0.5))) / 2
Bearly data_early sample_early I = (V(data_early) - V(sample_early)) * 100m * V(sample_on)
Cearly sample_early VGND 1f
Rearly_leak sample_early VGND 1T
Blate data_late sample_late I = (V(data_late) - V(sample_late)) * 100m * V(sample_on)
Clate sample_late VGND 1f
Rlate_leak sample_late VGND 1T
* pass the early sample's level on while the late clock is high and both samples agree, and in the first 50 ps
* The first 50 ps store D's level at power-up, so that Q is defined before the first clock edge.
Bearly_level early_level VGND V = V(sample_early) > V(VPWR) / 2 ? V(VPWR) : 0
Bagree agree VGND V = ((V(sample_early) > V(VPWR) / 2) == (V(sample_late) > V(VPWR) / 2)) ? 1 : 0
Bstore early_level stored I = (V(early_level) - V(stored)) * 1m * ((1 - V(sample_on)) * V(agree) + (time < 50p ? 1 : 0))
Cstored stored VGND 1f
Rstored_leak stored VGND 1T
* drive Q from the stored level through 1 kohm
Bout drive VGND V = V(stored) > V(VPWR) / 2 ? V(VPWR) : 0
Rout drive Q 1k
.ends
