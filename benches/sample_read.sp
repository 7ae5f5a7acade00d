* sample_read: settled sample read through the 16 x 16 array at one point

* ------------------------------------------------------------------ *
* sample_read.sp  delivered bits of the array at one point            *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-4 method=gear klu
.param supply={vdd}

* This deck runs once for each temperature and supply point, in its own
* process, from benches/sample_read.py. The point's header sets .temp and
* vdd and keeps the run's seed, so that every point reads the same die.
* The loose cell xg<g>.x<c> of the sample bench gives its settled level to
* the array cell of column g, row c (xarr.xcol<g>.xcell<c>). The array's
* own leakers do not set X here: each X is held at that level and
* released just before its row is read, and the read path's devices
* (inverters, pass gates, replicas, amplifiers) carry the array's own
* mismatch.

* ---------------------------------------------------------- supplies
vdd   vdd   0     {supply}

* VREF from mid-supply through 1 kohm with 1 pF. Controls are Norton
* sources (a current into 100 ohm), because a voltage source whose branch
* current sits near zero cannot converge to the 1e-20 A tolerance.
iref  0     vref  {supply/2/1k}
rref  vref  0     1k
cref  vref  0     1p

* EN_ARRAY high from the start, so VDDA is up in the operating point
ien   0     en_s  {1.8/100}
ren   en_s  0     100
xbuf_en en_s 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

.include $ROOT/benches/read_rows.spice

* ---------------------------------------------------------- array
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/design/column.spice
.include $ROOT/design/array.spice

xarr vdd 0 en en_read vref clk read
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowpwr0 rowpwr1 rowpwr2 rowpwr3 rowpwr4 rowpwr5 rowpwr6 rowpwr7 rowpwr8 rowpwr9 rowpwr10 rowpwr11 rowpwr12 rowpwr13 rowpwr14 rowpwr15
+ rowref rowpwrref
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ array

* ---------------------------------------------------------- holds
.include $ROOT/benches/sample_read_holds.spice
.include targets.spice

.control
set numdgt=12
shell rm -f records.txt

* only the nodes that the records read
save vdd xarr.sae
let c = 0
while c < 16
  set cs = "$&c"
  save q{$cs} xarr.vddr{$cs} xarr.xcol{$cs}.bl xarr.xcol{$cs}.blr
  let c = c + 1
end

tran 10p 730n 0 0.5n

let supply_now = v(vdd)[length(time) - 1]
echo "read $temp $&supply_now" >> records.txt
let half = supply_now / 2

* mismatch draws of the read path, the same at every point of a die
let i = 0
let c = 0
while c < 16
  set cs = "$&c"
  let draw = @m.xarr.xcol{$cs}.xref.xinvp.msky130_fd_pr__pfet_01v8_lvt[delvto]
  echo "draw $&i $&draw" >> records.txt
  let i = i + 1
  let draw = @m.xarr.xcol{$cs}.xcell{$cs}.xpass.msky130_fd_pr__nfet_01v8_lvt[delvto]
  echo "draw $&i $&draw" >> records.txt
  let i = i + 1
  let c = c + 1
end

* Row r is read in the cycle from 90 + 40 r ns, and the shift register
* loads Q at the next rising edge, 110 + 40 r ns. Bitlines and the row
* supply are taken where SAE crosses mid-supply.
let r = 0
while r < 16
  set rs = "$&r"
  let tfrom = (80 + 40 * r) * 1e-9
  let tq = (110 + 40 * r) * 1e-9
  let tsae = -1
  meas tran tsae when v(xarr.sae)=$&half rise=1 from=$&tfrom to=$&tq
  echo "sense $&r $&tsae" >> records.txt
  let vddr = -1
  if tsae > 0
    meas tran vddr find v(xarr.vddr{$rs}) at=$&tsae
  end
  echo "row $&r $&vddr" >> records.txt
  let c = 0
  while c < 16
    set cs = "$&c"
    let qbit = -1
    meas tran qbit find v(q{$cs}) at=$&tq
    echo "bit $&c $&r $&qbit" >> records.txt
    let bl = -1
    let blr = -1
    if tsae > 0
      meas tran bl find v(xarr.xcol{$cs}.bl) at=$&tsae
      meas tran blr find v(xarr.xcol{$cs}.blr) at=$&tsae
    end
    echo "bitlines $&c $&r $&bl $&blr" >> records.txt
    let c = c + 1
  end
  let r = r + 1
end
echo "read_done" >> records.txt
rusage time
.endc
.end
