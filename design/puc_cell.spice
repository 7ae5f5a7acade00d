* ------------------------------------------------------------------ *
* puc_cell.spice  single-equilibrium leakage bit with read inverter   *
* ------------------------------------------------------------------ *

.subckt puc_cell VDD VDDA VDDR VSS WL BL

* ---------------------------------------------------------- leaker pair
* Both leakers are held off with the gate on the source. The upper one
* sits in its own p-well island with the body on X, so that it sees no
* body effect and matches the lower one, whose body is the grounded well.
* L = 0.5 um: 2*eta/sigma_delta 1.48 /V (1.35 at 0.35 um, within the sweep's
* sampling error) and the lower eta at ss, 0 C; 0.24 pA each at tt, 27 C
xupper  VDDA X    X    X    sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* drain 0.17 um longer than the upper one: takes the island current out of X
xlower  X    VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+       ad=0.1932 as=0.1218 pd=1.76 ps=1.42 nf=1

* ---------------------------------------------------------- island junctions
* p-well island (X) in deep n-well (VDD), as drawn: 121 fA into X at 85 C,
* matched there by the longer lower drain
disland X    VDD  island_pw2dn area=2.8067 pj=6.96

* The kit's pw2dn card (sky130_fd_pr__model__parasitic__diode_pw2dn) with its
* series resistance left out. Its 0.5 nohm puts a 2e9 S branch on X, and the
* fA currents of X then drown in double-precision rounding (1e-7 A of noise).
.model island_pw2dn d level=3 tlevc=1 tref=30
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3.0 gap1=4.73e-4 gap2=1110
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=1.6157e-3 ctp=8e-4 tpb=2.5003e-3 tphp=1.675e-3
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=1.06e-3
* this cell's share of the column's deep n-well: supply leakage only, X is not on it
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
* X to the fixed rails carries about 3.6 fF of devices at tt (island 2.6,
* inverter 0.6, lower drain 0.4) and 3.0 fF of wiring, against 1.0 fF to
* VDDA, so the VDDA side gets the larger MIM. 1 x 1 um is the least MIM
* the rules allow. 1.1 x 3.22 um puts the drawn cell's start level at VREF
* at tt. A longer plate would come within 0.84 um of the next row's capm
xcapa   X    VDDA sky130_fd_pr__cap_mim_m3_1 w=1.1 l=3.22
xcaps   X    VSS  sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0

* ---------------------------------------------------------- wire loads
* X as drawn in puc_core (Magic, C only). Y, NL and BL take under 0.03 fF
* each. LVS and the extracted cell leave these lines out
cwxa    X    VDDA 0.68f
cwxs    X    VSS  1.70f
cwxd    X    VDD  0.89f
cwxr    X    VDDR 0.35f
cwxw    X    WL   0.04f

* ---------------------------------------------------------- read inverter
* Powered from VDDR only while its row is read, and compared with the
* column's replica, so its threshold drift is common to both bitlines.
* Least gate area on X: each 0.1 fF of gate moves the start level by 8 mV.
* L = 0.42 um: at 0.35 um the replica took BLR to within 9 mV of the pass
* gate's ceiling less 0.1 V at fs, 85 C, 1.62 V, and a read failed there
xinvp   Y    X    VDDR VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn   Y    X    NL   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* 4 um: holds the crowbar current with X at VDD/2 to 3.1 uA at tt. A long
* pull-down on X would add 3 fF there, so the length sits below it
xlimit  NL   VDD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=4.0
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- pass gate
* lvt: a 01v8 gate capped BL near 0.65 V at fs, 85 C, 1.62 V and squeezed
* the difference of +-20 mV cells to 10 mV
xpass   BL   WL   Y    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends puc_cell
