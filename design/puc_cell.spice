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
* drain 0.12 um longer than the upper one: takes the island current out of X
xlower  X    VSS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+       ad=0.1722 as=0.1218 pd=1.66 ps=1.42 nf=1

* ---------------------------------------------------------- island junctions
* p-well island (X) in deep n-well (VDD), 1.3 x 1.3 um inside the n-well ring:
* 85 fA into X at 85 C, matched there by the longer lower drain
disland X    VDD  island_pw2dn area=1.69 pj=5.2

* The kit's pw2dn card (sky130_fd_pr__model__parasitic__diode_pw2dn) with its
* series resistance left out. Its 0.5 nohm puts a 2e9 S branch on X, and the
* fA currents of X then drown in double-precision rounding (1e-7 A of noise).
.model island_pw2dn d level=3 tlevc=1 tref=30
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3.0 gap1=4.73e-4 gap2=1110
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-10*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=1.6157e-3 ctp=8e-4 tpb=2.5003e-3 tphp=1.675e-3
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=1.06e-3
* deep n-well to substrate, 3.0 x 3.0 um: supply leakage only, X is not on it
xdnw    VSS  VDD  sky130_fd_pr__model__parasitic__diode_ps2dn area=9.0 perim=12.0

* ---------------------------------------------------------- read inverter
* Powered from VDDR only while its row is read. Threshold with X held and
* the bitline loading it: +8 mV from VDD/2 at tt, 27 C, 1.8 V, -24 to +51 mV
* over 0 to 85 C and 1.62 to 1.98 V. The pfet is the least lvt gate,
* because its channel charge kicks X up as VDDR rises.
xinvn   Y    X    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.3
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp   Y    X    VDDR VDD  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ---------------------------------------------------------- kick divider
* MIM from X to VSS, about 4 fF: divides the power-up kick of the pfet.
* The kicked read threshold moves from -148 mV to about -50 mV at tt.
xcx     X    VSS  sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* ---------------------------------------------------------- pass gate
* 0.42 um: discharges 40 fF by 200 mV within the high half of CLK_READ
xpass   BL   WL   Y    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends puc_cell
