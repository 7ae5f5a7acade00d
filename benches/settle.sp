* settle: 256 cells settling from array enable

* ------------------------------------------------------------------ *
* settle.sp  settle time of a 256-cell sample from enable             *
* ------------------------------------------------------------------ *

.option gmin=1e-20 abstol=1e-20 reltol=1e-4
.param supply={vdd}
.param xstart=0
.param enable0=0

* ---------------------------------------------------------- supplies
* Norton sources throughout (a current into a resistor): a voltage
* source whose branch current sits near zero cannot converge to the
* 1e-20 A tolerance that the cells need.
idd   0     vdd   {supply/0.1}
rdd   vdd   0     0.1
rss   vss   0     1
rddr  vddr  0     1
rwl   wl    0     1
ibl   0     bl    {supply}
rbl   bl    0     1

* enable through 100 ohm with a 1 ns edge; enable0 holds it high from
* the start for the reference run
ien   0     en    pwl(0 {enable0} 10u {enable0} 10.001u {supply/100})
ren   en    0     100

xenable vdd vss en vdda array_enable

* ---------------------------------------------------------- sample
.subckt sample16 vdd vdda vddr vss wl bl
x0  vdd vdda vddr vss wl bl puc_cell
x1  vdd vdda vddr vss wl bl puc_cell
x2  vdd vdda vddr vss wl bl puc_cell
x3  vdd vdda vddr vss wl bl puc_cell
x4  vdd vdda vddr vss wl bl puc_cell
x5  vdd vdda vddr vss wl bl puc_cell
x6  vdd vdda vddr vss wl bl puc_cell
x7  vdd vdda vddr vss wl bl puc_cell
x8  vdd vdda vddr vss wl bl puc_cell
x9  vdd vdda vddr vss wl bl puc_cell
x10 vdd vdda vddr vss wl bl puc_cell
x11 vdd vdda vddr vss wl bl puc_cell
x12 vdd vdda vddr vss wl bl puc_cell
x13 vdd vdda vddr vss wl bl puc_cell
x14 vdd vdda vddr vss wl bl puc_cell
x15 vdd vdda vddr vss wl bl puc_cell
.ic v(x0.x)={xstart} v(x1.x)={xstart} v(x2.x)={xstart} v(x3.x)={xstart}
+ v(x4.x)={xstart} v(x5.x)={xstart} v(x6.x)={xstart} v(x7.x)={xstart}
+ v(x8.x)={xstart} v(x9.x)={xstart} v(x10.x)={xstart} v(x11.x)={xstart}
+ v(x12.x)={xstart} v(x13.x)={xstart} v(x14.x)={xstart} v(x15.x)={xstart}
.ends sample16

xg0  vdd vdda vddr vss wl bl sample16
xg1  vdd vdda vddr vss wl bl sample16
xg2  vdd vdda vddr vss wl bl sample16
xg3  vdd vdda vddr vss wl bl sample16
xg4  vdd vdda vddr vss wl bl sample16
xg5  vdd vdda vddr vss wl bl sample16
xg6  vdd vdda vddr vss wl bl sample16
xg7  vdd vdda vddr vss wl bl sample16
xg8  vdd vdda vddr vss wl bl sample16
xg9  vdd vdda vddr vss wl bl sample16
xg10 vdd vdda vddr vss wl bl sample16
xg11 vdd vdda vddr vss wl bl sample16
xg12 vdd vdda vddr vss wl bl sample16
xg13 vdd vdda vddr vss wl bl sample16
xg14 vdd vdda vddr vss wl bl sample16
xg15 vdd vdda vddr vss wl bl sample16

* ---------------------------------------------------------- read threshold
* A spare cell with its row powered and X swept gives the inverter's
* threshold, which decides when a settling cell holds its final bit.
* Norton sources (current into 1 ohm): a voltage source on X would add a
* branch current of fA that cannot converge to the 1e-20 A tolerance.
iddr_ref  0 vddr_ref {supply}
rddr_ref  vddr_ref 0 1
ix_ref    0 xref.x {supply/2}
rx_ref    xref.x 0 1
xref vdd vdd vddr_ref vss wl bl puc_cell

.control
set num_threads=1
set numdgt=12
shell rm -f records.txt
set tstop = 15

* read threshold
dc ix_ref 0.4 1.6 5m
let half = v(vddr_ref)[0] / 2
meas dc vm find v(xref.x) when v(xref.y)=half
echo "vm_v = $&vm" >> records.txt
set vm_level = "$&vm"
let start = v(vddr_ref)[0] / 2
let drive = v(vddr_ref)[0] / 100
set start_level = "$&start"
set drive_level = "$&drive"
destroy all

* reference: each cell's equilibrium, relaxed from VDD/2 with the array
* enabled over about ten relaxation times; an operating point of the
* free nodes fails at 0 C
let trelax = 2
if $temp < 10
  let trelax = 30
end
if $temp > 50
  let trelax = 0.3
end
let tmax = trelax / 100
alterparam xstart = $start_level
alterparam enable0 = $drive_level
reset
tran 1m $&trelax 0 $&tmax
let g = 0
while g < 16
  let c = 0
  while c < 16
    set gs = "$&g"
    set cs = "$&c"
    let xeq = v(xg{$gs}.x{$cs}.x)[length(time)-1]
    echo "eq $gs $cs $&xeq" >> records.txt
    let c = c + 1
  end
  let g = g + 1
end
destroy all

* settling from enable, every X starting at VSS
alterparam xstart = 0
alterparam enable0 = 0
reset
tran 10u $tstop 0 50m
let g = 0
while g < 16
  let c = 0
  while c < 16
    set gs = "$&g"
    set cs = "$&c"
    let tlast = -1
    meas tran tlast when v(xg{$gs}.x{$cs}.x)=$vm_level cross=last
    let xend = v(xg{$gs}.x{$cs}.x)[length(time)-1]
    echo "last $gs $cs $&tlast $&xend" >> records.txt
    let c = c + 1
  end
  let g = g + 1
end
echo "tstop_s = $tstop" >> records.txt
echo "enable_s = 10e-6" >> records.txt
.endc
.end
