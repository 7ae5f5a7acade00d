* ------------------------------------------------------------------ *
* precharge.spice  bitline precharge to VDD                           *
* ------------------------------------------------------------------ *

.subckt precharge VDD BL PCHB

* 0.84 um: 38 fF from 0 V to VDD - 50 mV in 1.3 ns at ss, 0 C, 1.62 V
xpre    BL   PCHB VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

.ends precharge
