* ------------------------------------------------------------------ *
* read_ctrl.spice  precharge release and sense enable                 *
* ------------------------------------------------------------------ *

.subckt read_ctrl VDD VSS CLK READ PCHB SAE

* ---------------------------------------------------------- READ inverter
xrdbp   READB READ VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xrdbn   READB READ VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- PCHB driver
* PCHB follows READ: 16 precharge gates and 130 um of wire, about 50 fF
xpcbp   PCHB READB VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15
+       ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
xpcbn   PCHB READB VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1

* ---------------------------------------------------------- SAE = READ and not CLK
* NOR of READB and CLK, then two stages into 16 sense amplifiers, about
* 250 fF with the wire and the kickback cancellers (fan-out of 4 to 6 a stage)
xnorp1  NORM  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15
+       ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xnorp2  SAEI  READB NORM VDD sky130_fd_pr__pfet_01v8     w=1.68 l=0.15
+       ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xnorn1  SAEI  CLK  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnorn2  SAEI  READB VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

xsaebp  SAEB  SAEI VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15
+       ad=0.58   as=0.58   pd=4.58 ps=4.58 nf=1
xsaebn  SAEB  SAEI VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15
+       ad=0.29   as=0.29   pd=2.58 ps=2.58 nf=1

* final stage: SAE rises in 0.26 ns (10 to 90 %) at ss, 0 C, 1.62 V
xsaep   SAE   SAEB VDD  VDD  sky130_fd_pr__pfet_01v8     w=8.0  l=0.15
+       ad=2.32   as=2.32   pd=16.58 ps=16.58 nf=1
xsaen   SAE   SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=4.0  l=0.15
+       ad=1.16   as=1.16   pd=8.58 ps=8.58 nf=1

.ends read_ctrl
