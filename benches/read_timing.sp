* read_timing: read periphery timing and row supply droop over two reads

* ------------------------------------------------------------------ *
* read_timing.sp  word line, sense enable and supplies at 50 MHz     *
* ------------------------------------------------------------------ *

* Written by benches/make_read_timing.py, which holds the repeated
* instances and the timing; edit the generator, not this file.

* trtol of 1: at the default of 7 the steps across the word-line edges
* grew to the step limit, and the rise read 0.38 ns against 0.23 ns
* at steps of 20 ps.
.option gmin=1e-19 abstol=1e-19 trtol=1 klu
.param supply={vdd}

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/design/puc_cell.spice
.include $ROOT/design/ref_cell.spice
.include $ROOT/design/precharge.spice
.include $ROOT/design/sense_amp.spice
.include $ROOT/design/read_power.spice
.include $ROOT/design/read_ctrl.spice
.include $ROOT/design/row_driver.spice

* ---------------------------------------------------------- supplies
* Norton supplies: a voltage source's branch current near zero cannot
* converge to the cells' 1e-19 A tolerance.
idd         0 vdd {supply/0.1}
rdd         vdd 0 0.1
idigital    0 vddd {supply/0.1}
rdigital    vddd 0 0.1

* VREF from a mid-supply source through 1 kohm, with 1 pF to VSS
iref        0 vref {supply/2/1k}
rref        vref 0 1k
cref        vref 0 1p

* ---------------------------------------------------------- sequencer side
* The sequencer's outputs as sources of 100 ohm with 100 ps edges,
* 0.3 ns after their clock edge, each through a kit buffer. EN_READ
* rises at the first edge, ROW, ROWREF and READ change on falling
* edges, ROWPWR and ROWPWRREF on rising edges. EN_ARRAY stays high,
* and one buffer holds the inputs of the unselected rows low.
iclk        0 clk_s pulse(0 {supply/100} 20n 0.1n 0.1n 9.9n 20n)
rclk        clk_s 0 100
xbufclk     clk_s 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
ien_read       0 en_read_s pwl(0 0 20.3n 0 20.4n {supply/100})
ren_read       en_read_s 0 100
xbufen_read    en_read_s 0 0 vddd vddd en_read sky130_fd_sc_hd__buf_2
ien_array      0 en_array_s {supply/100}
ren_array      en_array_s 0 100
xbufen_array   en_array_s 0 0 vddd vddd en_array sky130_fd_sc_hd__buf_2
iread          0 read_s pwl(0 0 110.30n 0 110.40n {supply/100} 130.30n {supply/100} 130.40n 0 150.30n 0 150.40n {supply/100} 170.30n {supply/100} 170.40n 0)
rread          read_s 0 100
xbufread       read_s 0 0 vddd vddd read sky130_fd_sc_hd__buf_2
irowref        0 rowref_s pwl(0 0 110.30n 0 110.40n {supply/100} 130.30n {supply/100} 130.40n 0 150.30n 0 150.40n {supply/100} 170.30n {supply/100} 170.40n 0)
rrowref        rowref_s 0 100
xbufrowref     rowref_s 0 0 vddd vddd rowref sky130_fd_sc_hd__buf_2
irowpwrref     0 rowpwrref_s pwl(0 0 120.30n 0 120.40n {supply/100} 140.30n {supply/100} 140.40n 0 160.30n 0 160.40n {supply/100} 180.30n {supply/100} 180.40n 0)
rrowpwrref     rowpwrref_s 0 100
xbufrowpwrref  rowpwrref_s 0 0 vddd vddd rowpwrref sky130_fd_sc_hd__buf_2
irow0          0 row0_s pwl(0 0 110.30n 0 110.40n {supply/100} 130.30n {supply/100} 130.40n 0)
rrow0          row0_s 0 100
xbufrow0       row0_s 0 0 vddd vddd row0 sky130_fd_sc_hd__buf_2
irowpwr0       0 rowpwr0_s pwl(0 0 120.30n 0 120.40n {supply/100} 140.30n {supply/100} 140.40n 0)
rrowpwr0       rowpwr0_s 0 100
xbufrowpwr0    rowpwr0_s 0 0 vddd vddd rowpwr0 sky130_fd_sc_hd__buf_2
irow1          0 row1_s pwl(0 0 150.30n 0 150.40n {supply/100} 170.30n {supply/100} 170.40n 0)
rrow1          row1_s 0 100
xbufrow1       row1_s 0 0 vddd vddd row1 sky130_fd_sc_hd__buf_2
irowpwr1       0 rowpwr1_s pwl(0 0 160.30n 0 160.40n {supply/100} 180.30n {supply/100} 180.40n 0)
rrowpwr1       rowpwr1_s 0 100
xbufrowpwr1    rowpwr1_s 0 0 vddd vddd rowpwr1 sky130_fd_sc_hd__buf_2
rlow        low_s 0 100
xbufidle    low_s 0 0 vddd vddd rowidle sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------- read periphery
xpower      vdd 0 en_read vddp idle read_power
xctrl       vdd vddp 0 en_array en_read idle clk read pch sae smp smpb wlpulse read_ctrl
xrow0       vddp 0 idle wlpulse row0 rowpwr0 wl0 vddr0 row_driver
xrow1       vddp 0 idle wlpulse row1 rowpwr1 wl1 vddr1 row_driver
xrow2       vddp 0 idle wlpulse rowidle rowidle wl2 vddr2 row_driver
xrow3       vddp 0 idle wlpulse rowidle rowidle wl3 vddr3 row_driver
xrow4       vddp 0 idle wlpulse rowidle rowidle wl4 vddr4 row_driver
xrow5       vddp 0 idle wlpulse rowidle rowidle wl5 vddr5 row_driver
xrow6       vddp 0 idle wlpulse rowidle rowidle wl6 vddr6 row_driver
xrow7       vddp 0 idle wlpulse rowidle rowidle wl7 vddr7 row_driver
xrow8       vddp 0 idle wlpulse rowidle rowidle wl8 vddr8 row_driver
xrow9       vddp 0 idle wlpulse rowidle rowidle wl9 vddr9 row_driver
xrow10      vddp 0 idle wlpulse rowidle rowidle wl10 vddr10 row_driver
xrow11      vddp 0 idle wlpulse rowidle rowidle wl11 vddr11 row_driver
xrow12      vddp 0 idle wlpulse rowidle rowidle wl12 vddr12 row_driver
xrow13      vddp 0 idle wlpulse rowidle rowidle wl13 vddr13 row_driver
xrow14      vddp 0 idle wlpulse rowidle rowidle wl14 vddr14 row_driver
xrow15      vddp 0 idle wlpulse rowidle rowidle wl15 vddr15 row_driver
xrowref     vddp 0 idle wlpulse rowref rowpwrref wlr vddrf row_driver

* ---------------------------------------------------------- column 0
* One column as the array has it, less the cells of the rows that are
* not read, whose pass gates stay on BL as unselected drains.
xcell0       vdd vdd vddr0 0 wl0 bl puc_cell
xcell1       vdd vdd vddr1 0 wl1 bl puc_cell
xref        vdd vdd vddrf 0 wlr smp smpb vref blr ref_cell
xunsel      bl 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=14
xdummy      blr 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=15
xpreb       0 bl pch precharge
xprer       0 blr pch precharge
xsense      vddp 0 idle sae bl blr q sense_amp
xqload      q 0 0 vddd vddd qload sky130_fd_sc_hd__buf_1
cbl         bl 0 19f
cblr        blr 0 19f
cpair       bl blr 5f

* Each read cell's X is clamped to its rail by a kit device of about
* 2 kohm, which the power-up kick of a few fF cannot move.
xclamp0      xcell0.x vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xclamp1      xcell1.x 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* ---------------------------------------------------------- other 15 columns
* Copies of the drawn devices, 15 wide, on lumped bitlines. Their
* inputs sit on the rail of their row, and the replicas' middle nodes
* carry 15 times the capacitance of XR.
xinvp0      yload0 0 vddr0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn0      yload0 0 nload0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit0     nload0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass0      blload wl0 yload0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvp1      yload1 vdd vddr1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvn1      yload1 vdd nload1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimit1     nload1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpass1      blload wl1 yload1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvpref    yrload xrload vddrf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.42 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinvnref    yrload xrload nrload 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlimitref   nrload vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpassref    blrload wlr yrload 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsmpnref    xrload smp vref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsmppref    xrload smpb vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cxrload     xrload 0 286.5f
xunselload  blload 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=210
xdummyload  blrload 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=225
xpreblload  blload pch 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cblload     blload 0 285f
xpreblrload blrload pch 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=15
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cblrload    blrload 0 285f
cpairload   blload blrload 75f
* the amplifiers' enable inverters on SAE, each with about 12 fF of
* tail and reset gates
xsaebpload  saebload sae vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=15
+       ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xsaebnload  saebload sae 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=15
+       ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
csaebload   saebload 0 180f

* ---------------------------------------------------------- wire loads
* Row and control wires across 16 column pitches of about 8 um at
* 0.2 fF/um. WLPULSE runs about 150 um along the 17 row drivers.
cwl0        wl0 0 26f
cvddr0      vddr0 0 26f
cwl1        wl1 0 26f
cvddr1      vddr1 0 26f
cwl2        wl2 0 26f
cvddr2      vddr2 0 26f
cwl3        wl3 0 26f
cvddr3      vddr3 0 26f
cwl4        wl4 0 26f
cvddr4      vddr4 0 26f
cwl5        wl5 0 26f
cvddr5      vddr5 0 26f
cwl6        wl6 0 26f
cvddr6      vddr6 0 26f
cwl7        wl7 0 26f
cvddr7      vddr7 0 26f
cwl8        wl8 0 26f
cvddr8      vddr8 0 26f
cwl9        wl9 0 26f
cvddr9      vddr9 0 26f
cwl10       wl10 0 26f
cvddr10     vddr10 0 26f
cwl11       wl11 0 26f
cvddr11     vddr11 0 26f
cwl12       wl12 0 26f
cvddr12     vddr12 0 26f
cwl13       wl13 0 26f
cvddr13     vddr13 0 26f
cwl14       wl14 0 26f
cvddr14     vddr14 0 26f
cwl15       wl15 0 26f
cvddr15     vddr15 0 26f
cwlr        wlr 0 26f
cvddrf      vddrf 0 26f
cpch        pch 0 26f
csae        sae 0 26f
csmp        smp 0 26f
csmpb       smpb 0 26f
cvref       vref 0 26f
cwlpulse    wlpulse 0 30f

* ---------------------------------------------------------- records
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(en_read) v(vdd) v(vddp) v(idle) v(sae) v(wlr) v(vddrf) v(wl0) v(vddr0) v(wl1) v(vddr1)
tran 10p 181n 0 100p
shell rm -f read_timing.txt read_timing_waves.txt
echo "enable 20.3e-9" >> read_timing.txt
echo "wake_end 110e-9" >> read_timing.txt
echo "read 0 0 low 120e-9" >> read_timing.txt
echo "read 1 1 high 160e-9" >> read_timing.txt
wrdata read_timing_waves.txt v(clk) v(en_read) v(vdd) v(vddp) v(idle) v(sae) v(wlr) v(vddrf) v(wl0) v(vddr0) v(wl1) v(vddr1)
rusage time
.endc

.end
