* settle: 256 cells settling from array enable

* ------------------------------------------------------------------ *
* settle.sp  settle time of a 256-cell sample from enable             *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-4 method=gear klu
.param supply={vdd}

* ---------------------------------------------------------- supplies
* Norton sources throughout (a current into a resistor): a voltage
* source whose branch current sits near zero cannot converge to the
* 1e-20 A tolerance that the cells need.
idd   0     vdd   {supply/0.1}
rdd   vdd   0     0.1
rss   vss   0     1
rddr  vddr  0     1
rwl   wl    0     1
rbl   bl    0     1

* enable through 100 ohm with a 1 ns edge
ien   0     en    pwl(0 0 1 0)
ren   en    0     100

xenable vdd vss en vdda array_enable

* ---------------------------------------------------------- sample
* start hold: v(hctl) siemens from every X to the node 'start'
istart 0 start 0
rstart start 0 1
ihctl  0 hctl pwl(0 1e-6 1 1e-6)
rhctl  hctl 0 1

* puc_cell as its drawn core with the island junctions beside it (make
* layout); where puc_cell is simulated as a schematic, signoff supplies it
.include $ROOT/build/layout/puc_cell_junctions.spice
.include $ROOT/benches/cells256.spice

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt

* ten relaxation times at the bench's own temperature (doc/design_notes.md
* 1.27 has the cell's relaxation time at each corner)
let trelax = 5
if $temp < 10
  let trelax = 40
end
if $temp > 50
  let trelax = 0.3
end
let tstop = trelax / 2
let supply_level = @idd[dc] * 0.1
let drive = supply_level / 100
let half = supply_level / 2

* reference: enabled from the start, every X held at VDD/2 for 1 us and
* then relaxed to its equilibrium (an operating point of the free nodes
* fails at 0 C)
alter @ien[pwl] = [ 0 $&drive 1 $&drive ]
alter @ihctl[pwl] = [ 0 1e-6 1e-6 1e-6 1.001e-6 0 ]
alter istart dc = $&half
let tmax = trelax / 800
tran 1m $&trelax 0 $&tmax
let eqvals = vector(256)
let g = 0
while g < 16
  let c = 0
  while c < 16
    set gs = "$&g"
    set cs = "$&c"
    let xeq = v(xg{$gs}.x{$cs}.x)[length(time)-1]
    echo "eq $gs $cs $&xeq" >> records.txt
    let eqvals[16 * g + c] = xeq
    let c = c + 1
  end
  let g = g + 1
end
let vhalf = v(vdd)[length(time)-1] / 2
echo "vref_v = $&vhalf" >> records.txt
set vref_level = "$&vhalf"

* The product's start with VDD long up: VDDA held at VSS by the switch, X
* at VSS until 1 us before enable, enable at 10 us. The hold stands in
* for the discharge of X through its leakers while VDDA is down.
alter @ien[pwl] = [ 0 0 10e-6 0 10.001e-6 $&drive ]
alter @ihctl[pwl] = [ 0 1e-6 9e-6 1e-6 9.001e-6 0 ]
alter istart dc = 0
let tmax = tstop / 300
tran 10u $&tstop 0 $&tmax
let g = 0
while g < 16
  let c = 0
  while c < 16
    set gs = "$&g"
    set cs = "$&c"
    let xstart = -1
    let tlast = -1
    let tband = -1
*   start level 30 us after enable, once VDDA has risen at ss
    meas tran xstart find v(xg{$gs}.x{$cs}.x) at=40e-6
    meas tran tlast when v(xg{$gs}.x{$cs}.x)=$vref_level cross=last
    let xend = v(xg{$gs}.x{$cs}.x)[length(time)-1]

*   time to come within 10 % of the start offset from the equilibrium
    let xeq = tran1.eqvals[16 * g + c]
    let band = xeq + 0.1 * (xstart - xeq)
    set band_level = "$&band"
    meas tran tband when v(xg{$gs}.x{$cs}.x)=$band_level cross=last
    echo "start $gs $cs $&xstart" >> records.txt
    echo "band $gs $cs $&tband" >> records.txt
    echo "last $gs $cs $&tlast $&xend" >> records.txt
    let c = c + 1
  end
  let g = g + 1
end
echo "tstop_s = $&tstop" >> records.txt
echo "enable_s = 10e-6" >> records.txt
rusage time
.endc
.end
