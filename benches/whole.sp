* whole: settle from enable and read the column through the sequencer

* ------------------------------------------------------------------ *
* whole.sp  whole circuit from START to the last serial bit           *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-3
.param supply={vdd}
.param tstart=20u

.include $ROOT/benches/whole_circuit.spice

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt

* ---------------------------------------------------------- window per temperature
* The window holds at least three times the settle bench's t95 at the
* corner's temperature. The reference relaxes for eleven relaxation times
* of a cell near its equilibrium at the slowest process of that temperature
* (70 ms at 27 C, 3.2 s at 0 C, 12 ms at 85 C, doc/design_notes.md 1.27),
* so that the echoed times still show at least ten.
* Sources are altered, not reloaded, because Icarus runs only once in a
* process.
let supply_level = @idd_digital[dc] * 0.1
let drive = supply_level / 100
let fast = 0
let slow = drive
let period = 1e-3
let count = 100
let scale = 0
let tau = 70e-3
if $temp < 10
  let count = 2500
  let tau = 3.2
end
if $temp > 50
  let count = 10
  let tau = 12e-3
end
* window_periods comes from signoff's configuration: 0 keeps the window
* of the temperature, and make whole-cut sets a cut window of a few
* settle periods.
if $window_periods > 0
  let count = $window_periods
end
let window = count * 2^scale * period
let tstart = 20e-6
* CLK_READ starts eight settle periods after the window, later than READY,
* which the records check
* Times substituted into the sources keep six digits, so each step is at
* least 20 ppm of the time apart.
let tread = tstart + window + 8 * period
let pad = 2e-6
if tread * 2e-5 > pad
  let pad = tread * 2e-5
end
let tend = tread + 6e-6 + pad
let thold = tend + pad
let trelease = thold + 2 * pad
let tfree = trelease + pad
let tstop = tfree + 11 * tau

* ---------------------------------------------------------- step control
* d_cosim cannot take back a step. When the sequencer changes an output
* inside a step, the step is cut back to that time and solved again, and
* if that shorter step is then rejected Icarus is left ahead of the
* analog solver (a 0.25 ms step across READY ended in a time reversal
* error). Steps are therefore held at about 40 us or less by breakpoint
* trains from START through the first settle periods (EN_ARRAY) and from
* two periods before the window ends to the last read cycle (READY, the
* read, DONE). Each train is a trapezoid with a corner every 80 us, because
* a triangle (zero pulse width) set no breakpoints at all.
* Between the trains and in the reference relaxation the sequencer only
* counts settle edges or rests, and the step grows to a tenth of the
* relaxation time, at most ten settle periods, so that d_cosim's input
* queue (128 events) is never full.
let tmax = 10 * period
if tau / 10 < tmax
  let tmax = tau / 10
end
let corner = 80e-6
let train = 4 * corner
let tguard = tstart + 10 * period
let pulses = floor(tguard / train) + 1
alter @istep_start[pulse] = [ 0 0 0 $&corner $&corner $&corner $&train $&pulses ]
let tguard = tstart + window - 2 * period
let pulses = floor((tend + pad - tguard) / train) + 1
alter @istep_read[pulse] = [ 0 0 $&tguard $&corner $&corner $&corner $&train $&pulses ]

let k = 0
while k < 12
  set ks = "$&k"
  let level = (floor(count / 2^k) - 2 * floor(count / 2^(k + 1))) * drive
  alter icnt{$ks} dc = $&level
  let k = k + 1
end
let k = 0
while k < 4
  set ks = "$&k"
  let level = (floor(scale / 2^k) - 2 * floor(scale / 2^(k + 1))) * drive
  alter iscl{$ks} dc = $&level
  let k = k + 1
end

* ---------------------------------------------------------- clocks and fixtures
* The settle clock starts after the operating point, where its ring would
* have no delay, and stops when CLK_READ starts. The read clock stops after
* 300 cycles, once the word is out. VDDA is held from the first read cycle,
* before DONE can turn the array off, and each X is held at VDD/2 after the
* last bit and then released.
let tclock = tread + pad
alter @iclks_fast[pwl] = [ 0 0 1e-6 0 1.001e-6 $&fast $&tread $&fast $&tclock 0 ]
alter @iclks_slow[pwl] = [ 0 0 1e-6 0 1.001e-6 $&slow $&tread $&slow $&tclock 0 ]
alter @iclkr[pulse] = [ 0 $&drive $&tread 100p 100p 9.9n 20n 300 ]
alter @ivdda_hold[pwl] = [ 0 0 $&tread 0 $&tclock 1 ]
alter @ix_hold[pwl] = [ 0 0 $&tend 0 $&thold 1 $&trelease 1 $&tfree 0 ]

* The read times are printed, not echoed, because echoed values keep six
* digits, which at ss (2.508 s) puts DONE on the hold time.
echo "window_s = $&window" >> records.txt
let tread_s = tread
print tread_s >> records.txt
echo "supply_v = $&supply_level" >> records.txt
let hold_s = tread
print hold_s >> records.txt
let relax = tstop - tfree
echo "relax_s = $&relax" >> records.txt
echo "tau_s = $&tau" >> records.txt

save v(ready) v(sdo) v(valid) v(done) v(sae) v(clk) v(vddp) v(xcol.bl) v(xcol.blr)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(vddr0) v(vddr1) v(vddr2) v(vddr3) v(vddr4) v(vddr5) v(vddr6) v(vddr7)
+ v(vddr8) v(vddr9) v(vddr10) v(vddr11) v(vddr12) v(vddr13) v(vddr14) v(vddr15) v(vddrf)
+ v(xcol.xcell0.x) v(xcol.xcell1.x) v(xcol.xcell2.x) v(xcol.xcell3.x)
+ v(xcol.xcell4.x) v(xcol.xcell5.x) v(xcol.xcell6.x) v(xcol.xcell7.x)
+ v(xcol.xcell8.x) v(xcol.xcell9.x) v(xcol.xcell10.x) v(xcol.xcell11.x)
+ v(xcol.xcell12.x) v(xcol.xcell13.x) v(xcol.xcell14.x) v(xcol.xcell15.x)
tran 1n $&tstop 0 $&tmax
rusage time

* ---------------------------------------------------------- reference
let r = 0
while r < 16
  set rs = "$&r"
  let xeq = v(xcol.xcell{$rs}.x)[length(time)-1]
  echo "eq $rs $&xeq" >> records.txt
  let r = r + 1
end

* ---------------------------------------------------------- handshake
let half = supply_level / 2
let tready = -1
let tdone = -1
meas tran tready when v(ready)=half rise=1
meas tran tdone when v(done)=half rise=1
let ready_s = tready
let done_s = tdone
print ready_s >> records.txt
print done_s >> records.txt


* ---------------------------------------------------------- reads
* Each cell's node when its word line opens, and both bitlines and the
* row supplies at the r-th sense enable with its lag after WL r opens, so
* that a stray enable shows as a lag out of place.
let r = 0
while r < 16
  set rs = "$&r"
  let rise = r + 1
  set rises = "$&rise"
  let xwl = -9
  let lag = -1
  let blsae = -9
  let blrsae = -9
  let vddpsae = -9
  let vddrsae = -9
  let vddrfsae = -9
  meas tran xwl find v(xcol.xcell{$rs}.x) when v(wl{$rs})=half rise=1
  meas tran lag trig v(wl{$rs}) val=$&half rise=1 targ v(sae) val=$&half rise=$rises
  meas tran blsae find v(xcol.bl) when v(sae)=half rise=$rises
  meas tran blrsae find v(xcol.blr) when v(sae)=half rise=$rises
  meas tran vddpsae find v(vddp) when v(sae)=half rise=$rises
  meas tran vddrsae find v(vddr{$rs}) when v(sae)=half rise=$rises
  meas tran vddrfsae find v(vddrf) when v(sae)=half rise=$rises
  echo "open $rs $&xwl $&blsae $&blrsae $&lag" >> records.txt
  echo "droop $rs $&vddpsae $&vddrsae $&vddrfsae" >> records.txt
  let r = r + 1
end

* The serial word, sampled at every falling edge of the read clock (the
* middle of each bit) with its valid flag. Edges are counted, because
* echoed times keep six digits, too few for ns at 0.1 s.
let k = 1
while k <= 280
  set ks = "$&k"
  let bit = -1
  let flag = -1
  meas tran bit find v(sdo) when v(clk)=half fall=$ks
  meas tran flag find v(valid) when v(clk)=half fall=$ks
  echo "serial $&k $&bit $&flag" >> records.txt
  let k = k + 1
end
.endc
.end
