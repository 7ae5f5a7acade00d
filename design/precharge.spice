* ------------------------------------------------------------------ *
* precharge.spice  bitline return to VSS                              *
* ------------------------------------------------------------------ *

.subckt precharge VSS BL PCH

* least device: 40 fF from 0.5 V to within 5 mV of VSS in 2 ns at ss
xpre    BL   PCH  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends precharge
