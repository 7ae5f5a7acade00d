* ------------------------------------------------------------------ *
* read_ctrl.spice  read timing: precharge, word-line pulse, sense     *
* ------------------------------------------------------------------ *

.subckt read_ctrl VDD VDDP VSS EN_ARRAY EN_READ IDLE CLK READ PCH SAE SMP SMPB WLPULSE

* ---------------------------------------------------------- G = READ and CLK
* READ changes only while CLK is low, so G has no glitch
xgnp1     GB       READ     VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgnp2     GB       CLK      VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgnn1     GB       CLK      GM   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgnn2     GM       READ     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgp       G        GB       VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgn       G        GB       VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- GD, G delayed
* Two stages of L = 1 um: the word line opens 1.9 ns after CLK at tt
* (1.5 to 2.9 ns over the corners). Long channels set the delay, so no
* capacitor is needed.
xdp0      D1       G        VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=1.0
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xdn0      D1       G        VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1.0
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xdp1      GD       D1       VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=1.0
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xdn1      GD       D1       VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1.0
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- GDD, GD delayed
* Four stages of L = 1.15 um: a word-line pulse of 2.1 ns at tt, 1.8 ns
* at ff and 2.9 ns at ss
xep0      E1       GD       VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=1.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xen0      E1       GD       VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xep1      E2       E1       VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=1.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xen1      E2       E1       VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xep2      GDDB     E2       VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=1.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xen2      GDDB     E2       VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xep3      GDD      GDDB     VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=1.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xen3      GDD      GDDB     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- IDLEB
* While VDDP ramps, every node of the delay chains is coupled up with it
* and settles only after a few stage delays, which fired SAE once at
* wake-up. IDLE stays high until VDDP is up, and IDLEB gates both outputs
* off until then, which the clamps alone cannot do against the drivers.
xibp      IDLEB    IDLE     VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xibn      IDLEB    IDLE     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- WLPULSE = GD and not GDD
* GDDB is the stage before GDD, so the pulse ends one stage early
xwnp1     WPB      GD       VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xwnp2     WPB      GDDB     VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xwnp3     WPB      IDLEB    VDDP VDDP sky130_fd_pr__pfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xwnn1     WPB      GD       WM   VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15
+         ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xwnn2     WM       GDDB     WN   VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15
+         ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
xwnn3     WN       IDLEB    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.26 l=0.15
+         ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1
* CLK inputs of 17 row drivers and 150 um of wire, about 80 fF
xwpp      WLPULSE  WPB      VDDP VDDP sky130_fd_pr__pfet_01v8     w=3.0  l=0.15
+         ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xwpn      WLPULSE  WPB      VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15
+         ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* ---------------------------------------------------------- SAE = GDD
xsbp1     SAEB     GDD      VDDP VDDP sky130_fd_pr__pfet_01v8     w=2.0  l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsbp2     SAEB     IDLEB    VDDP VDDP sky130_fd_pr__pfet_01v8     w=2.0  l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsbn1     SAEB     GDD      SBM  VSS  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsbn2     SBM      IDLEB    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 16 amplifier enable inverters and 100 um of wire, about 80 fF: SAE
* rises 0.4 to 0.8 ns after the word line closes
xsp       SAE      SAEB     VDDP VDDP sky130_fd_pr__pfet_01v8     w=8.0  l=0.15
+         ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xsn       SAE      SAEB     VSS  VSS  sky130_fd_pr__nfet_01v8     w=4.0  l=0.15
+         ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* ---------------------------------------------------------- PCH = not (EN_READ and GD)
* On VDD, so PCH stays high and both bitlines at VSS while VDDP is off.
* Both stacked nfets are off then, which keeps the gate's leakage low.
* 32 precharge gates and 100 um of wire, about 80 fF
xpcp1     PCH      EN_READ  VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpcp2     PCH      GD       VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpcn1     PCH      GD       PM   VSS  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpcn2     PM       EN_READ  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15
+         ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* ---------------------------------------------------------- ENB = not EN_ARRAY
* The pfet is high-threshold because it is off through the whole run.
xenbp     ENB      EN_ARRAY VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xenbn     ENB      EN_ARRAY VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- SMP = EN_ARRAY and not (EN_READ and READ)
* On VDD from always-on inputs, so each XR follows VREF while VDDP is
* off. SMP is low while the array is disabled: with VDDA at VSS the
* replicas held at VREF would conduct through their upper leakers, 73 uA
* in all at tt with VREF through 1 kohm. The pfets are high-threshold
* because SMPB holds its pfet off through the whole settle window. The
* series pfet is twice as wide to keep SMP's rise between rows near that
* of a single pfet.
xsmpp0    SMPU     ENB      VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
+         ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xsmpp1    SMP      EN_READ  SMPU VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsmpp2    SMP      READ     SMPU VDD  sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsmpn0    SMP      ENB      VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsmpn1    SMP      READ     SM   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsmpn2    SM       EN_READ  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15
+         ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsmbp     SMPB     SMP      VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15
+         ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsmbn     SMPB     SMP      VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- idle clamps
xsaeclamp SAE      IDLE     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwpclamp  WLPULSE  IDLE     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+         ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends read_ctrl
