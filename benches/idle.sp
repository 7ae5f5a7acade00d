* idle: supply and VREF currents of the array in each static state

* ------------------------------------------------------------------ *
* idle.sp  macro currents before START, settling, ready, after DONE   *
* ------------------------------------------------------------------ *

* reltol of 1e-3: at ss, 0 C the VDD ammeter's branch of a few pA stopped
* the transient for too small a step at 1e-4
.option gmin=1e-19 abstol=1e-19 reltol=1e-3 method=gear klu
.param supply={vdd}

* ---------------------------------------------------------- supplies
* Norton sources of 0.1 ohm with a 0 V ammeter into the macro, so that
* no source branch has to converge to the cells' tolerance. The bench's
* kit buffers run from their own supply, which is not the macro's.
idd     0     vdd_src   {supply/0.1}
rdd     vdd_src 0       0.1
vamm_vdd vdd_src vdd    0
iddd    0     vddd      {supply/0.1}
rddd    vddd  0         0.1

* VREF from a mid-supply source through 1 kohm with 1 pF
iref    0     vref_src  {supply/2/1k}
rref    vref_src 0      1k
cref    vref_src 0      1p
vamm_ref vref_src vref  0

* ---------------------------------------------------------- controls
* The sequencer's outputs, as it leaves them in each state, into 100 ohm
* and kit buffers. EN_ARRAY rises at 20 us (settling), EN_READ at 40 us
* (ready, CLK_READ stopped), and both fall at 50 us as at DONE.
ien     0 en_s    pwl(0 0 20u 0 20.0001u {supply/100} 50.0001u {supply/100} 50.0002u 0)
ren     en_s 0 100
xbuf_en en_s 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
ienr    0 enr_s   pwl(0 0 40u 0 40.0001u {supply/100} 50u {supply/100} 50.0001u 0)
renr    enr_s 0 100
xbuf_enr enr_s 0 0 vddd vddd en_read sky130_fd_sc_hd__buf_2
rlow    low_s 0 100
xbuf_clk  low_s 0 0 vddd vddd clk  sky130_fd_sc_hd__clkbuf_8
xbuf_read low_s 0 0 vddd vddd read sky130_fd_sc_hd__buf_2
xbuf_rr   low_s 0 0 vddd vddd rowref sky130_fd_sc_hd__buf_2
xbuf_rpr  low_s 0 0 vddd vddd rowpwrref sky130_fd_sc_hd__buf_2
xbuf_r0   low_s 0 0 vddd vddd row0  sky130_fd_sc_hd__buf_2
xbuf_r1   low_s 0 0 vddd vddd row1  sky130_fd_sc_hd__buf_2
xbuf_r2   low_s 0 0 vddd vddd row2  sky130_fd_sc_hd__buf_2
xbuf_r3   low_s 0 0 vddd vddd row3  sky130_fd_sc_hd__buf_2
xbuf_r4   low_s 0 0 vddd vddd row4  sky130_fd_sc_hd__buf_2
xbuf_r5   low_s 0 0 vddd vddd row5  sky130_fd_sc_hd__buf_2
xbuf_r6   low_s 0 0 vddd vddd row6  sky130_fd_sc_hd__buf_2
xbuf_r7   low_s 0 0 vddd vddd row7  sky130_fd_sc_hd__buf_2
xbuf_r8   low_s 0 0 vddd vddd row8  sky130_fd_sc_hd__buf_2
xbuf_r9   low_s 0 0 vddd vddd row9  sky130_fd_sc_hd__buf_2
xbuf_r10  low_s 0 0 vddd vddd row10 sky130_fd_sc_hd__buf_2
xbuf_r11  low_s 0 0 vddd vddd row11 sky130_fd_sc_hd__buf_2
xbuf_r12  low_s 0 0 vddd vddd row12 sky130_fd_sc_hd__buf_2
xbuf_r13  low_s 0 0 vddd vddd row13 sky130_fd_sc_hd__buf_2
xbuf_r14  low_s 0 0 vddd vddd row14 sky130_fd_sc_hd__buf_2
xbuf_r15  low_s 0 0 vddd vddd row15 sky130_fd_sc_hd__buf_2
xbuf_p0   low_s 0 0 vddd vddd rowpwr0  sky130_fd_sc_hd__buf_2
xbuf_p1   low_s 0 0 vddd vddd rowpwr1  sky130_fd_sc_hd__buf_2
xbuf_p2   low_s 0 0 vddd vddd rowpwr2  sky130_fd_sc_hd__buf_2
xbuf_p3   low_s 0 0 vddd vddd rowpwr3  sky130_fd_sc_hd__buf_2
xbuf_p4   low_s 0 0 vddd vddd rowpwr4  sky130_fd_sc_hd__buf_2
xbuf_p5   low_s 0 0 vddd vddd rowpwr5  sky130_fd_sc_hd__buf_2
xbuf_p6   low_s 0 0 vddd vddd rowpwr6  sky130_fd_sc_hd__buf_2
xbuf_p7   low_s 0 0 vddd vddd rowpwr7  sky130_fd_sc_hd__buf_2
xbuf_p8   low_s 0 0 vddd vddd rowpwr8  sky130_fd_sc_hd__buf_2
xbuf_p9   low_s 0 0 vddd vddd rowpwr9  sky130_fd_sc_hd__buf_2
xbuf_p10  low_s 0 0 vddd vddd rowpwr10 sky130_fd_sc_hd__buf_2
xbuf_p11  low_s 0 0 vddd vddd rowpwr11 sky130_fd_sc_hd__buf_2
xbuf_p12  low_s 0 0 vddd vddd rowpwr12 sky130_fd_sc_hd__buf_2
xbuf_p13  low_s 0 0 vddd vddd rowpwr13 sky130_fd_sc_hd__buf_2
xbuf_p14  low_s 0 0 vddd vddd rowpwr14 sky130_fd_sc_hd__buf_2
xbuf_p15  low_s 0 0 vddd vddd rowpwr15 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------- array
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/design/puc_cell.spice
.include $ROOT/design/ref_cell.spice
.include $ROOT/design/precharge.spice
.include $ROOT/design/sense_amp.spice
.include $ROOT/design/column.spice
.include $ROOT/design/array_enable.spice
.include $ROOT/design/read_power.spice
.include $ROOT/design/read_ctrl.spice
.include $ROOT/design/row_driver.spice
.include $ROOT/design/array.spice

xarr vdd 0 en en_read vref clk read
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowpwr0 rowpwr1 rowpwr2 rowpwr3 rowpwr4 rowpwr5 rowpwr6 rowpwr7 rowpwr8 rowpwr9 rowpwr10 rowpwr11 rowpwr12 rowpwr13 rowpwr14 rowpwr15
+ rowref rowpwrref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ array

* the sequencer's flops on Q
xq0  q0  0 0 vddd vddd ql0  sky130_fd_sc_hd__buf_1
xq1  q1  0 0 vddd vddd ql1  sky130_fd_sc_hd__buf_1
xq2  q2  0 0 vddd vddd ql2  sky130_fd_sc_hd__buf_1
xq3  q3  0 0 vddd vddd ql3  sky130_fd_sc_hd__buf_1
xq4  q4  0 0 vddd vddd ql4  sky130_fd_sc_hd__buf_1
xq5  q5  0 0 vddd vddd ql5  sky130_fd_sc_hd__buf_1
xq6  q6  0 0 vddd vddd ql6  sky130_fd_sc_hd__buf_1
xq7  q7  0 0 vddd vddd ql7  sky130_fd_sc_hd__buf_1
xq8  q8  0 0 vddd vddd ql8  sky130_fd_sc_hd__buf_1
xq9  q9  0 0 vddd vddd ql9  sky130_fd_sc_hd__buf_1
xq10 q10 0 0 vddd vddd ql10 sky130_fd_sc_hd__buf_1
xq11 q11 0 0 vddd vddd ql11 sky130_fd_sc_hd__buf_1
xq12 q12 0 0 vddd vddd ql12 sky130_fd_sc_hd__buf_1
xq13 q13 0 0 vddd vddd ql13 sky130_fd_sc_hd__buf_1
xq14 q14 0 0 vddd vddd ql14 sky130_fd_sc_hd__buf_1
xq15 q15 0 0 vddd vddd ql15 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(en) v(en_read) v(xarr.vdda) v(xarr.vddp) v(xarr.smp) i(vamm_vdd) i(vamm_ref)
tran 10n 80u 0 0.5u
rusage time

* ---------------------------------------------------------- states
* Each state is averaged over its last stretch, after its edges have
* died out: before START, settling (array enabled, periphery off),
* ready (periphery on, CLK_READ stopped) and after DONE.
let vdd_before_na = -1
let vref_before_na = -1
let vdd_settling_na = -1
let vref_settling_na = -1
let vdd_ready_na = -1
let vref_ready_na = -1
let vdd_after_na = -1
let vref_after_na = -1
meas tran vdd_before  avg i(vamm_vdd) from=10u to=20u
meas tran vref_before avg i(vamm_ref) from=10u to=20u
meas tran vdd_settling  avg i(vamm_vdd) from=30u to=40u
meas tran vref_settling avg i(vamm_ref) from=30u to=40u
meas tran vdd_ready  avg i(vamm_vdd) from=45u to=50u
meas tran vref_ready avg i(vamm_ref) from=45u to=50u
meas tran vdd_after  avg i(vamm_vdd) from=70u to=80u
meas tran vref_after avg i(vamm_ref) from=70u to=80u
let vdd_before_na = vdd_before * 1e9
let vref_before_na = vref_before * 1e9
let vdd_settling_na = vdd_settling * 1e9
let vref_settling_na = vref_settling * 1e9
let vdd_ready_na = vdd_ready * 1e9
let vref_ready_na = vref_ready * 1e9
let vdd_after_na = vdd_after * 1e9
let vref_after_na = vref_after * 1e9

* the enable's own levels, so that a state that never came is seen
let vdda_settling_v = -1
let smp_settling_v = -1
let smp_after_v = -1
let vddp_ready_v = -1
meas tran vdda_settling_v find v(xarr.vdda) at=39u
meas tran smp_settling_v find v(xarr.smp) at=39u
meas tran smp_after_v find v(xarr.smp) at=79u
meas tran vddp_ready_v find v(xarr.vddp) at=49u
print vdd_before_na vref_before_na vdd_settling_na vref_settling_na
print vdd_ready_na vref_ready_na vdd_after_na vref_after_na
print vdda_settling_v smp_settling_v smp_after_v vddp_ready_v
.endc
.end
