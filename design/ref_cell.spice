* ------------------------------------------------------------------ *
* ref_cell.spice  replica cell with its middle node sampled from VREF *
* ------------------------------------------------------------------ *

.subckt ref_cell VDD VDDA VDDR VSS WL SMP SMPB VREF BL

* Every device up to the sampling gate repeats puc_cell, with the same
* sizes and in the same order, so that XR takes the kick of a cell's X
* and pulls BL as a cell at VREF would. The reasons are given there.

* ---------------------------------------------------------- leaker pair
xupper  VDDA XR   XR   XR   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlower  XR   VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+       ad=0.1932 as=0.1218 pd=1.76 ps=1.42 nf=1

* ---------------------------------------------------------- island junctions
disland XR   VDD  island_pw2dn area=2.8067 pj=6.96

.model island_pw2dn d level=3 tlevc=1 tref=30
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3.0 gap1=4.73e-4 gap2=1110
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=1.6157e-3 ctp=8e-4 tpb=2.5003e-3 tphp=1.675e-3
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=1.06e-3
xdnw    VSS  VDD  well_ps2dn area=30.744 perim=9.261
* The kit's ps2dn diode (sky130_fd_pr__model__parasitic__diode_ps2dn) with its
* series resistance left out, for the reason given for the island's card.
* With VSS away from the simulator's ground its 0.03 nohm branch put about
* 0.1 mA of rounding current a cell on VSS. It stays a subcircuit like the kit's, so that
* the mismatch draws of the cells keep their order
.subckt well_ps2dn a c area=1 perim=1
dwell_ps2dn a c well_ps2dn_diode area={area} pj={perim}
.model well_ps2dn_diode d level=3 tlevc=1 tref=30
+ js=6.1049e-17 jsw=8.1115e-16 n=1.0791 eg=1.17 xti=1.0 gap1=4.73e-4 gap2=1110
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-10*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=1.6157e-3 ctp=8e-4 tpb=2.5003e-3 tphp=1.675e-3
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=1.06e-3 ik=2.08e3
.ends well_ps2dn

* ---------------------------------------------------------- start level divider
xcapa   XR   VDDA sky130_fd_pr__cap_mim_m3_1 w=1.1 l=3.22
xcaps   XR   VSS  sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0

* ---------------------------------------------------------- wire loads
cwxa    XR   VDDA 0.68f
cwxs    XR   VSS  1.70f
cwxd    XR   VDD  0.89f
cwxr    XR   VDDR 0.35f
cwxw    XR   WL   0.04f

* ---------------------------------------------------------- read inverter
xinvp   Y    XR   VDDR VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn   Y    XR   NL   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit  NL   VDD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4.0
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- pass gate
xpass   BL   WL   Y    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- sampling gate
* Conducts while SMP is high. Both halves are the least devices, which add
* 0.6 fF to XR, so XR takes within 5 % of the kick of X. Half-length dummies
* cut the injection's move over temperature from 8 to 2 mV but added
* 2.5 fF of channel to XR and 10 mV of kick difference
xsmpn   XR   SMP  VREF VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsmpp   XR   SMPB VREF VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends ref_cell
