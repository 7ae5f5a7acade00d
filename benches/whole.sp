* whole: settle from enable and read the column through the sequencer

* ------------------------------------------------------------------ *
* whole.sp  whole circuit from START to the last serial bit           *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-3
.param supply={vdd}

* ---------------------------------------------------------- settle window
* set per temperature by the control section
.param period=10u
.param count=625
.param scale=4
.param tstart=20u
.param tread={tstart + (count*pow(2,scale) + 6)*period}

.include $ROOT/benches/whole_circuit.spice


.control
set num_threads=1
set numdgt=12
shell rm -f records.txt

* Windows of about four relaxation times of each corner's leakers (0.2 s
* at 27 C, 20 ms at 85 C, 5 s at 0 C). The slow corner runs its settle
* clock at 1 kHz so that its window stays a few thousand edges long.
* Sources are altered, not reloaded, because Icarus runs only once in a
* process.
let supply_level = @idd_array[dc] * 0.1
let drive = supply_level / 100
let period = 10e-6
let slow = 0
let count = 625
let scale = 5
if $temp < 10
  let period = 1e-3
  let scale = 3
  let slow = 1
end
if $temp > 50
  let count = 125
  let scale = 4
end
let tstart = 20e-6
* CLK_READ starts 2 % of the window and 20 periods after its nominal end,
* later than READY, which the records check
let tread = tstart + (count * 2^scale * 1.02 + 20) * period
let tstop = tread + 6.5e-6
* The settle clock's oscillator skips periods on time steps longer than
* half its period.
let tmax = period / 2
* the read clock stops after 300 cycles, once the word is out
alter @iclkr[pulse] = [ 0 $&drive $&tread 100p 100p 9.9n 20n 300 ]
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
let window = count * 2^scale * period
echo "window_s = $&window" >> records.txt
echo "tread_s = $&tread" >> records.txt
echo "supply_v = $&supply_level" >> records.txt

* The run goes on after the last bit. The equilibrium that each bit is
* judged against is solved in the same analysis, because Icarus runs only
* once in a process: VDDA is held at VDD, the settle clock drops to
* 1 kHz and the cells relax for one more window length, after which they
* have relaxed for twice the window.
let tend = tread + 6.5e-6
let tforce = tend + 1e-9
let trelax = tend + window
let fast = 1 - slow
alter @iclks_ctl[pwl] = [ 0 $&fast $&tend $&fast $&tforce 0 ]
alter @iforce[pwl] = [ 0 0 $&tend 0 $&tforce 1 ]
save v(ready) v(sdo) v(valid) v(done) v(sae) v(clk) v(xcol.bl) v(vref)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(xcol.xcell0.x) v(xcol.xcell1.x) v(xcol.xcell2.x) v(xcol.xcell3.x)
+ v(xcol.xcell4.x) v(xcol.xcell5.x) v(xcol.xcell6.x) v(xcol.xcell7.x)
+ v(xcol.xcell8.x) v(xcol.xcell9.x) v(xcol.xcell10.x) v(xcol.xcell11.x)
+ v(xcol.xcell12.x) v(xcol.xcell13.x) v(xcol.xcell14.x) v(xcol.xcell15.x)
tran 1n $&trelax 0 $&tmax
rusage time
let r = 0
while r < 16
  set rs = "$&r"
  let xeq = v(xcol.xcell{$rs}.x)[length(time)-1]
  echo "eq $rs $&xeq" >> records.txt
  let r = r + 1
end

* ready before the read clock
let half = supply_level / 2
let tready = -1
meas tran tready when v(ready)=half rise=1
echo "ready_s = $&tready" >> records.txt

* each cell's node when its word line opens, and the bitline at SAE
let r = 0
while r < 16
  set rs = "$&r"
  let rise = r + 1
  set rises = "$&rise"
  let xwl = -1
  let blsae = -9
  let vrefsae = -9
  meas tran xwl find v(xcol.xcell{$rs}.x) when v(wl{$rs})=half rise=1
  meas tran blsae find v(xcol.bl) when v(sae)=half rise=$rises
  meas tran vrefsae find v(vref) when v(sae)=half rise=$rises
  let dbl = blsae - vrefsae
  echo "open $rs $&xwl $&dbl" >> records.txt
  let r = r + 1
end

* The serial word, sampled at every falling edge of the read clock (the
* middle of each bit) with its valid flag. Edges are counted, because
* echoed times keep six digits, too few for ns at 0.1 s.
let k = 1
while k <= 270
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
