* readout: one column read at 50 MHz, a pattern and its complement

* ------------------------------------------------------------------ *
* readout.sp  column read at 50 MHz with its row loads                *
* ------------------------------------------------------------------ *

.option gmin=1e-19 abstol=1e-19
.param supply={vdd}
.param complement=0

* ---------------------------------------------------------- supplies
vdd        vdd      0  {supply}
vss        vss      0  0

* VREF from a mid-supply source through 1 kohm, with 1 pF of decoupling
iref       0        vref {supply/2/1k}
rref       vref     vss  1k
cref       vref     vss  1p

* ---------------------------------------------------------- stimulus
* Each source drives through 100 ohm with 100 ps edges. ROW changes on the
* falling edge and READ and ROWPWR on the rising edge, 0.3 ns after it, as
* the sequencer's flops do. The sources are Norton equivalents, a current
* across 100 ohm, because the branch current of a voltage source that feeds
* only gates never converges at abstol 1e-19.
iclk       0        clk pulse(0 {supply/100} 19.95n 0.1n 0.1n 9.90n 20.0n)
rclk       clk      vss 100
iread      0 read pwl(
+ 0 0 60.30n 0 60.40n {supply/100} 80.30n {supply/100} 80.40n 0 100.30n 0
+ 100.40n {supply/100} 120.30n {supply/100} 120.40n 0 140.30n 0
+ 140.40n {supply/100} 160.30n {supply/100} 160.40n 0 180.30n 0
+ 180.40n {supply/100} 200.30n {supply/100} 200.40n 0 220.30n 0
+ 220.40n {supply/100} 240.30n {supply/100} 240.40n 0 260.30n 0
+ 260.40n {supply/100} 280.30n {supply/100} 280.40n 0 300.30n 0
+ 300.40n {supply/100} 320.30n {supply/100} 320.40n 0 340.30n 0
+ 340.40n {supply/100} 360.30n {supply/100} 360.40n 0 380.30n 0
+ 380.40n {supply/100} 400.30n {supply/100} 400.40n 0 420.30n 0
+ 420.40n {supply/100} 440.30n {supply/100} 440.40n 0 460.30n 0
+ 460.40n {supply/100} 480.30n {supply/100} 480.40n 0 500.30n 0
+ 500.40n {supply/100} 520.30n {supply/100} 520.40n 0 540.30n 0
+ 540.40n {supply/100} 560.30n {supply/100} 560.40n 0 580.30n 0
+ 580.40n {supply/100} 600.30n {supply/100} 600.40n 0 620.30n 0
+ 620.40n {supply/100} 640.30n {supply/100} 640.40n 0 660.30n 0
+ 660.40n {supply/100} 680.30n {supply/100} 680.40n 0)
rread      read vss 100
ien        0        en  {supply/100}
ren        en       vss 100
irow0      0 row0 pwl(
+ 0 0 50.30n 0 50.40n {supply/100} 70.30n {supply/100} 70.40n 0)
rrow0      row0 vss 100
ipwr0      0 rowpwr0 pwl(
+ 0 0 40.30n 0 40.40n {supply/100} 80.30n {supply/100} 80.40n 0)
rpwr0      rowpwr0 vss 100
irow1      0 row1 pwl(
+ 0 0 90.30n 0 90.40n {supply/100} 110.30n {supply/100} 110.40n 0)
rrow1      row1 vss 100
ipwr1      0 rowpwr1 pwl(
+ 0 0 80.30n 0 80.40n {supply/100} 120.30n {supply/100} 120.40n 0)
rpwr1      rowpwr1 vss 100
irow2      0 row2 pwl(
+ 0 0 130.30n 0 130.40n {supply/100} 150.30n {supply/100} 150.40n 0)
rrow2      row2 vss 100
ipwr2      0 rowpwr2 pwl(
+ 0 0 120.30n 0 120.40n {supply/100} 160.30n {supply/100} 160.40n 0)
rpwr2      rowpwr2 vss 100
irow3      0 row3 pwl(
+ 0 0 170.30n 0 170.40n {supply/100} 190.30n {supply/100} 190.40n 0)
rrow3      row3 vss 100
ipwr3      0 rowpwr3 pwl(
+ 0 0 160.30n 0 160.40n {supply/100} 200.30n {supply/100} 200.40n 0)
rpwr3      rowpwr3 vss 100
irow4      0 row4 pwl(
+ 0 0 210.30n 0 210.40n {supply/100} 230.30n {supply/100} 230.40n 0)
rrow4      row4 vss 100
ipwr4      0 rowpwr4 pwl(
+ 0 0 200.30n 0 200.40n {supply/100} 240.30n {supply/100} 240.40n 0)
rpwr4      rowpwr4 vss 100
irow5      0 row5 pwl(
+ 0 0 250.30n 0 250.40n {supply/100} 270.30n {supply/100} 270.40n 0)
rrow5      row5 vss 100
ipwr5      0 rowpwr5 pwl(
+ 0 0 240.30n 0 240.40n {supply/100} 280.30n {supply/100} 280.40n 0)
rpwr5      rowpwr5 vss 100
irow6      0 row6 pwl(
+ 0 0 290.30n 0 290.40n {supply/100} 310.30n {supply/100} 310.40n 0)
rrow6      row6 vss 100
ipwr6      0 rowpwr6 pwl(
+ 0 0 280.30n 0 280.40n {supply/100} 320.30n {supply/100} 320.40n 0)
rpwr6      rowpwr6 vss 100
irow7      0 row7 pwl(
+ 0 0 330.30n 0 330.40n {supply/100} 350.30n {supply/100} 350.40n 0)
rrow7      row7 vss 100
ipwr7      0 rowpwr7 pwl(
+ 0 0 320.30n 0 320.40n {supply/100} 360.30n {supply/100} 360.40n 0)
rpwr7      rowpwr7 vss 100
irow8      0 row8 pwl(
+ 0 0 370.30n 0 370.40n {supply/100} 390.30n {supply/100} 390.40n 0)
rrow8      row8 vss 100
ipwr8      0 rowpwr8 pwl(
+ 0 0 360.30n 0 360.40n {supply/100} 400.30n {supply/100} 400.40n 0)
rpwr8      rowpwr8 vss 100
irow9      0 row9 pwl(
+ 0 0 410.30n 0 410.40n {supply/100} 430.30n {supply/100} 430.40n 0)
rrow9      row9 vss 100
ipwr9      0 rowpwr9 pwl(
+ 0 0 400.30n 0 400.40n {supply/100} 440.30n {supply/100} 440.40n 0)
rpwr9      rowpwr9 vss 100
irow10     0 row10 pwl(
+ 0 0 450.30n 0 450.40n {supply/100} 470.30n {supply/100} 470.40n 0)
rrow10     row10 vss 100
ipwr10     0 rowpwr10 pwl(
+ 0 0 440.30n 0 440.40n {supply/100} 480.30n {supply/100} 480.40n 0)
rpwr10     rowpwr10 vss 100
irow11     0 row11 pwl(
+ 0 0 490.30n 0 490.40n {supply/100} 510.30n {supply/100} 510.40n 0)
rrow11     row11 vss 100
ipwr11     0 rowpwr11 pwl(
+ 0 0 480.30n 0 480.40n {supply/100} 520.30n {supply/100} 520.40n 0)
rpwr11     rowpwr11 vss 100
irow12     0 row12 pwl(
+ 0 0 530.30n 0 530.40n {supply/100} 550.30n {supply/100} 550.40n 0)
rrow12     row12 vss 100
ipwr12     0 rowpwr12 pwl(
+ 0 0 520.30n 0 520.40n {supply/100} 560.30n {supply/100} 560.40n 0)
rpwr12     rowpwr12 vss 100
irow13     0 row13 pwl(
+ 0 0 570.30n 0 570.40n {supply/100} 590.30n {supply/100} 590.40n 0)
rrow13     row13 vss 100
ipwr13     0 rowpwr13 pwl(
+ 0 0 560.30n 0 560.40n {supply/100} 600.30n {supply/100} 600.40n 0)
rpwr13     rowpwr13 vss 100
irow14     0 row14 pwl(
+ 0 0 610.30n 0 610.40n {supply/100} 630.30n {supply/100} 630.40n 0)
rrow14     row14 vss 100
ipwr14     0 rowpwr14 pwl(
+ 0 0 600.30n 0 600.40n {supply/100} 640.30n {supply/100} 640.40n 0)
rpwr14     rowpwr14 vss 100
irow15     0 row15 pwl(
+ 0 0 650.30n 0 650.40n {supply/100} 670.30n {supply/100} 670.40n 0)
rrow15     row15 vss 100
ipwr15     0 rowpwr15 pwl(
+ 0 0 640.30n 0 640.40n {supply/100} 680.30n {supply/100} 680.40n 0)
rpwr15     rowpwr15 vss 100

* ---------------------------------------------------------- column and drivers
.include $ROOT/design/column.spice

xcol       vdd vdda
+ vddr0 vddr1 vddr2 vddr3 vddr4 vddr5 vddr6 vddr7 vddr8 vddr9 vddr10 vddr11 vddr12 vddr13 vddr14 vddr15
+ vss
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pchb sae vref q column

xctrl      vdd vss clk read pchb sae read_ctrl
xenable    vdd vss en vdda array_enable
xrow0      vdd vss clk row0 rowpwr0 wl0 vddr0 row_driver
xrow1      vdd vss clk row1 rowpwr1 wl1 vddr1 row_driver
xrow2      vdd vss clk row2 rowpwr2 wl2 vddr2 row_driver
xrow3      vdd vss clk row3 rowpwr3 wl3 vddr3 row_driver
xrow4      vdd vss clk row4 rowpwr4 wl4 vddr4 row_driver
xrow5      vdd vss clk row5 rowpwr5 wl5 vddr5 row_driver
xrow6      vdd vss clk row6 rowpwr6 wl6 vddr6 row_driver
xrow7      vdd vss clk row7 rowpwr7 wl7 vddr7 row_driver
xrow8      vdd vss clk row8 rowpwr8 wl8 vddr8 row_driver
xrow9      vdd vss clk row9 rowpwr9 wl9 vddr9 row_driver
xrow10     vdd vss clk row10 rowpwr10 wl10 vddr10 row_driver
xrow11     vdd vss clk row11 rowpwr11 wl11 vddr11 row_driver
xrow12     vdd vss clk row12 rowpwr12 wl12 vddr12 row_driver
xrow13     vdd vss clk row13 rowpwr13 wl13 vddr13 row_driver
xrow14     vdd vss clk row14 rowpwr14 wl14 vddr14 row_driver
xrow15     vdd vss clk row15 rowpwr15 wl15 vddr15 row_driver

* ---------------------------------------------------------- other 15 columns
* Their cells on each row: 15 pass-gate gates on WL, and 15 copies of the
* cell inverter on VDDR with their inputs 150 mV above mid-supply, the
* costliest crowbar for the row supply that a readable cell can draw.
rxloadh    vdd   xload {10k*(supply/2-0.15)/(supply/2+0.15)}
rxloadl    xload vss   10k
xwlload0   vss  wl0    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload0  yload0  xload vddr0  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload0  yload0  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload1   vss  wl1    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload1  yload1  xload vddr1  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload1  yload1  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload2   vss  wl2    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload2  yload2  xload vddr2  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload2  yload2  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload3   vss  wl3    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload3  yload3  xload vddr3  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload3  yload3  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload4   vss  wl4    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload4  yload4  xload vddr4  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload4  yload4  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload5   vss  wl5    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload5  yload5  xload vddr5  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload5  yload5  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload6   vss  wl6    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload6  yload6  xload vddr6  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload6  yload6  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload7   vss  wl7    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload7  yload7  xload vddr7  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload7  yload7  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload8   vss  wl8    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload8  yload8  xload vddr8  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload8  yload8  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload9   vss  wl9    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload9  yload9  xload vddr9  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload9  yload9  xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload10  vss  wl10   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload10 yload10 xload vddr10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload10 yload10 xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload11  vss  wl11   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload11 yload11 xload vddr11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload11 yload11 xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload12  vss  wl12   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload12 yload12 xload vddr12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload12 yload12 xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload13  vss  wl13   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload13 yload13 xload vddr13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload13 yload13 xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload14  vss  wl14   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload14 yload14 xload vddr14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload14 yload14 xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xwlload15  vss  wl15   vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinpload15 yload15 xload vddr15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinnload15 yload15 xload vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=1.5  m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Their precharge gates on PCHB
xpreload   vdd  pchb vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Their amplifier cores, on SAE and on VREF for the kickback, with the other
* bitlines well below VREF so that the VREF side of each one wins
rblloadh   vdd    blload {10k*(supply/2+0.3)/(supply/2-0.3)}
rblloadl   blload vss    10k
xsatail    satail sae    vss    vss sky130_fd_pr__nfet_01v8  w=2.0 l=0.15 m=15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xsainp     sanp   blload satail vss sky130_fd_pr__nfet_01v8  w=1.0 l=0.45 m=15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsainn     sann   vref   satail vss sky130_fd_pr__nfet_01v8  w=1.0 l=0.45 m=15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsacanp    sae    blload sae    vss sky130_fd_pr__nfet_01v8  w=0.5 l=0.45 m=15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xsacann    sae    vref   sae    vss sky130_fd_pr__nfet_01v8  w=0.5 l=0.45 m=15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
xsaln1     saon   saop   sanp   vss sky130_fd_pr__nfet_01v8  w=1.0 l=0.3 m=15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsaln2     saop   saon   sann   vss sky130_fd_pr__nfet_01v8  w=1.0 l=0.3 m=15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsalp1     saon   saop   vdd    vdd sky130_fd_pr__pfet_01v8  w=1.0 l=0.3 m=15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsalp2     saop   saon   vdd    vdd sky130_fd_pr__pfet_01v8  w=1.0 l=0.3 m=15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xsapre1    saon   sae    vdd    vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsapre2    saop   sae    vdd    vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsapre3    sanp   sae    vdd    vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsapre4    sann   sae    vdd    vdd sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* their output buffer inputs
xbufsaonn  vss    saon   vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbufsaonp  vdd    saon   vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xbufsaopn  vss    saop   vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbufsaopp  vdd    saop   vdd    vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* ---------------------------------------------------------- loads
* The sequencer's flop on Q
xqloadn    vss    q      vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xqloadp    vdd    q      vdd    vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Row and control wires across 16 column pitches of about 8 um, 0.2 fF/um
cwl0       wl0      vss 26f
cwl1       wl1      vss 26f
cwl2       wl2      vss 26f
cwl3       wl3      vss 26f
cwl4       wl4      vss 26f
cwl5       wl5      vss 26f
cwl6       wl6      vss 26f
cwl7       wl7      vss 26f
cwl8       wl8      vss 26f
cwl9       wl9      vss 26f
cwl10      wl10     vss 26f
cwl11      wl11     vss 26f
cwl12      wl12     vss 26f
cwl13      wl13     vss 26f
cwl14      wl14     vss 26f
cwl15      wl15     vss 26f
cvddr0     vddr0    vss 26f
cvddr1     vddr1    vss 26f
cvddr2     vddr2    vss 26f
cvddr3     vddr3    vss 26f
cvddr4     vddr4    vss 26f
cvddr5     vddr5    vss 26f
cvddr6     vddr6    vss 26f
cvddr7     vddr7    vss 26f
cvddr8     vddr8    vss 26f
cvddr9     vddr9    vss 26f
cvddr10    vddr10   vss 26f
cvddr11    vddr11   vss 26f
cvddr12    vddr12   vss 26f
cvddr13    vddr13   vss 26f
cvddr14    vddr14   vss 26f
cvddr15    vddr15   vss 26f
cpchb      pchb     vss 26f
csae       sae      vss 26f
cvref      vref     vss 26f
* leaker drains of the other 240 cells and the VDDA wire
cvdda      vdda     vss 100f

* ---------------------------------------------------------- forced pattern
* X of each cell starts at a rail or 150 mV from mid-supply, and the second
* pass starts from the complement.
.param x0  = {supply}
.param x1  = {supply/2-0.15}
.param x2  = {supply/2+0.15}
.param x3  = {supply}
.param x4  = {supply/2-0.15}
.param x5  = {0}
.param x6  = {supply}
.param x7  = {supply/2-0.15}
.param x8  = {supply}
.param x9  = {supply/2-0.15}
.param x10 = {supply/2-0.15}
.param x11 = {supply}
.param x12 = {supply/2+0.15}
.param x13 = {supply}
.param x14 = {supply/2-0.15}
.param x15 = {0}
.ic v(xcol.xcell0.x)={complement ? supply-x0 : x0}
.ic v(xcol.xcell1.x)={complement ? supply-x1 : x1}
.ic v(xcol.xcell2.x)={complement ? supply-x2 : x2}
.ic v(xcol.xcell3.x)={complement ? supply-x3 : x3}
.ic v(xcol.xcell4.x)={complement ? supply-x4 : x4}
.ic v(xcol.xcell5.x)={complement ? supply-x5 : x5}
.ic v(xcol.xcell6.x)={complement ? supply-x6 : x6}
.ic v(xcol.xcell7.x)={complement ? supply-x7 : x7}
.ic v(xcol.xcell8.x)={complement ? supply-x8 : x8}
.ic v(xcol.xcell9.x)={complement ? supply-x9 : x9}
.ic v(xcol.xcell10.x)={complement ? supply-x10 : x10}
.ic v(xcol.xcell11.x)={complement ? supply-x11 : x11}
.ic v(xcol.xcell12.x)={complement ? supply-x12 : x12}
.ic v(xcol.xcell13.x)={complement ? supply-x13 : x13}
.ic v(xcol.xcell14.x)={complement ? supply-x14 : x14}
.ic v(xcol.xcell15.x)={complement ? supply-x15 : x15}

* ---------------------------------------------------------- measurements
.control
set num_threads=1
save clk sae q vref vdd xcol.bl
save xcol.xcell0.x xcol.xcell0.y
save xcol.xcell1.x xcol.xcell1.y
save xcol.xcell2.x xcol.xcell2.y
save xcol.xcell3.x xcol.xcell3.y
save xcol.xcell4.x xcol.xcell4.y
save xcol.xcell5.x xcol.xcell5.y
save xcol.xcell6.x xcol.xcell6.y
save xcol.xcell7.x xcol.xcell7.y
save xcol.xcell8.x xcol.xcell8.y
save xcol.xcell9.x xcol.xcell9.y
save xcol.xcell10.x xcol.xcell10.y
save xcol.xcell11.x xcol.xcell11.y
save xcol.xcell12.x xcol.xcell12.y
save xcol.xcell13.x xcol.xcell13.y
save xcol.xcell14.x xcol.xcell14.y
save xcol.xcell15.x xcol.xcell15.y
compose pattern values 1 0 1 1 0 0 1 0 1 0 0 1 1 1 0 0
let errors = 0
let failures = 0
let sense_errors = 0
let kicked = 0
let margin_min = 10
let fall_max = 0
let pass = 0

while pass lt 2
  if pass eq 1
    alterparam complement=1
    reset
  end
  tran 10p 690n 0 50p

  let supply = -1
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  let n = 0
  while n lt 16
    let start = 60.0e-9 + 40.0e-9*n
    let sample = start + 20.0e-9
    let expected = pattern[n]
    if pass eq 1
      let expected = 1 - pattern[n]
    end

    let fire = -1
    let qout = -10
    let bitline = -10
    let reference = -10
    meas tran fire when v(sae)=$&half rise=1 td=$&start
    meas tran bitline find v(xcol.bl) at=$&fire
    meas tran reference find v(vref) at=$&fire
    meas tran qout find v(q) at=$&sample
    let opening = start + 1e-9
    let middle = -10
    let output = -10
    set row = "$&n"
    meas tran middle find v(xcol.xcell{$row}.x) at=$&opening
    meas tran output find v(xcol.xcell{$row}.y) at=$&fire
    if fire lt 0 or qout lt -5 or bitline lt -5 or reference lt -5 or middle lt -5 or output lt -5
      let failures = failures + 1
    end

    let bit = qout gt half
    if bit ne expected
      let errors = errors + 1
    end

* The amplifier alone: Q against the sign of BL - VREF where that is 50 mV
* or more
    if abs(bitline - reference) ge 0.05 and bit ne (bitline lt reference)
      let sense_errors = sense_errors + 1
    end
    if (middle gt half) ne (expected eq 1)
      let kicked = kicked + 1
    end

* Bitline fall to VREF - 200 mV from the rising edge, for each 1. A bitline
* that never gets there counts as the whole cycle.
    if expected eq 1
      let fall = -1
      let low = reference - 0.2
      meas tran fall when v(xcol.bl)=$&low fall=1 td=$&start
      let took = fall - start
      if fall lt 0 or took gt 20.0e-9
        let took = 20.0e-9
      end
      if took gt fall_max
        let fall_max = took
      end
    end
    let margin = (bitline - reference)*(1 - 2*expected)
    if margin lt margin_min
      let margin_min = margin
    end
    echo read pass $&pass row $&n expected $&expected q $&qout bitline $&bitline vref $&reference x_open $&middle y $&output
    let n = n + 1
  end
  let pass = pass + 1
end

* A read that could not be measured counts as an error.
let bit_errors = errors + failures
let bl_swing_min_mv = margin_min*1000
let bl_fall_ns = fall_max*1e9
print bit_errors bl_swing_min_mv bl_fall_ns sense_errors kicked failures
.endc

.end
