* sample_read: 256-cell array, settled nodes and delivered bits

* ------------------------------------------------------------------ *
* sample_read.sp  delivered bits of the 16 x 16 array                 *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-4 method=gear klu
.param supply={vdd}

* ---------------------------------------------------------- supplies
* The circuit is loaded once: reloading 256 cells with their mismatch
* takes about a minute, so every point alters its sources instead.
vdd   vdd   0  {supply}

* VREF from a mid-supply source through 1 kohm with 1 pF. Controls are
* Norton sources (current into 100 ohm): a voltage source would add a
* branch current of nearly zero that cannot converge to the 1e-20 A
* tolerance that the cells need.
iref  0     vref  {supply/2/1k}
rref  vref  0     1k
cref  vref  0     1p
ien   0     en_s  pwl(0 {1.8/100} 1 {1.8/100})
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
* Bench-only conductances on every X: v(sctl) siemens to 'start' and
* v(hctl) siemens to the cell's own target. Both are off while the
* array settles and while it is read.
istart 0 start pwl(0 0 1 0)
rstart start 0 1
isctl  0 sctl  pwl(0 0 1 0)
rsctl  sctl 0 1
ihctl  0 hctl  pwl(0 0 1 0)
rhctl  hctl 0 1

.include $ROOT/benches/array_holds.spice

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt

* the 27 C, 1.8 V reference first
compose temps values 27 0 0 0 85 85 85
compose volts values 1.8 1.62 1.8 1.98 1.62 1.8 1.98
let own_temp = $temp
let own_volt = @vdd[dc]
let owned = 0
let settled = vector(256)

let k = 0
while k < 7
  let tnow = temps[k]
  let vnow = volts[k]
  set tk = "$&tnow"
  set vk = "$&vnow"
  let own = 0
  if abs(tnow - own_temp) < 0.5
    if abs(vnow - own_volt) < 0.005
      let own = 1
      let owned = owned + 1
    end
  end
  echo "point $&k $tk $vk $&own" >> records.txt
  set temp = $tk
  let half = vnow / 2
  let vref_drive = vnow / 2 / 1000
  alter vdd dc = $vk
  alter iref dc = $&vref_drive

* Settling, the product's own start. In the operating point every X is
* held at VDD/2 through 1 nS, so that X - VDD/2 is I0 / 1 nS (0.2 uV to
* 0.5 mV). 1 nS is about 1e5 times the cell's own output conductance, so
* X stays within 1 mV of VDD/2. From 1 us
* the enable is low and every X is held at VSS, as its leakers leave it
* while VDDA is down; the hold is released at 9 us, enable returns at
* 10 us and the cells relax for about ten relaxation times. CLK_READ is
* stopped meanwhile, and the read periphery is powered but idle (row
* supplies and word lines low, bitlines at VSS), which leaves the cells as
* the unpowered periphery would and spares the solver nodes that only
* leakage defines.
  let trelax = 5
  if tnow < 10
    let trelax = 40
  end
  if tnow > 50
    let trelax = 0.3
  end
  let tmax = trelax / 100
  alter @ien[pwl] = [ 0 0.018 1e-6 0.018 1.001e-6 0 10e-6 0 10.001e-6 0.018 ]
  alter @istart[pwl] = [ 0 $&half 1e-6 $&half 1.001e-6 0 ]
  alter @isctl[pwl] = [ 0 1e-9 1e-6 1e-9 1.001e-6 1e-6 9e-6 1e-6 9.001e-6 0 ]
  alter @ihctl[pwl] = [ 0 0 1 0 ]
  alter @ienr_s[pwl] = [ 0 0.018 1 0.018 ]
  alter @iclk_s[pulse] = [ 0 0 10e-9 0.1e-9 0.1e-9 9.9e-9 20e-9 ]
  tran 1m $&trelax 0 $&tmax
  let c = 0
  while c < 16
    let r = 0
    while r < 16
      set cs = "$&c"
      set rs = "$&r"
      let drop = v(xarr.xcol{$cs}.xcell{$rs}.x)[0] - half
      let xset = v(xarr.xcol{$cs}.xcell{$rs}.x)[length(time)-1]
      let settled[16 * c + r] = xset
      let xoff = xset - half
      echo "hold $&k $cs $rs $&drop" >> records.txt
      echo "settled $&k $cs $rs $&xoff" >> records.txt
      let r = r + 1
    end
    let c = c + 1
  end
  destroy all

* Reading: each X held at its settled level in the operating point and
* released 75 ns in, before the first row supply rises, then all 16 rows
* read in turn through the row drivers, pass gates, bitlines and sense
* amplifiers.
  let c = 0
  while c < 16
    let r = 0
    while r < 16
      set cs = "$&c"
      set rs = "$&r"
      let xset = settled[16 * c + r]
      alter it{$cs}_{$rs} dc = xset
      let r = r + 1
    end
    let c = c + 1
  end
  alter @ien[pwl] = [ 0 0.018 1 0.018 ]
  alter @isctl[pwl] = [ 0 0 1 0 ]
  alter @ihctl[pwl] = [ 0 1e-6 75e-9 1e-6 75.1e-9 0 ]
  alter @iclk_s[pulse] = [ 0 0.018 10e-9 0.1e-9 0.1e-9 9.9e-9 20e-9 ]
  tran 10p 730n 0 0.5n
  let r = 0
  while r < 16
    set rs = "$&r"
    let tq = (110 + 40 * r) * 1e-9
    let vddr = -1
    meas tran vddr find v(xarr.vddr{$rs}) at=$&tq
    echo "row $&k $rs $&vddr" >> records.txt
    let c = 0
    while c < 16
      set cs = "$&c"
      let qbit = -1
      meas tran qbit find v(q{$cs}) at=$&tq
      echo "bit $&k $cs $rs $&qbit" >> records.txt
      let c = c + 1
    end
    let r = r + 1
  end
  destroy all
  let k = k + 1
end
echo "points = 7" >> records.txt
echo "own_points = $&owned" >> records.txt
rusage time
.endc
.end
