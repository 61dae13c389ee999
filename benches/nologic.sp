hv_tap and fill cells, supply current from VDD to VSS
* ----------------------------------------------------------------------------
* nologic.sp  supply current of the cells with no logic
* ----------------------------------------------------------------------------

* supply
Vdd     vdd    0      {vdd}

* Each cell is fed through its own zero-volt source, so that its current is
* read alone. A cell with no devices reads exactly 0; a cell that is missing
* or has other ports stops ngspice with an error, which voids the run.
Vtap    vdd    tap    0
Vfill1  vdd    fill1  0
Vfill2  vdd    fill2  0
Vfill4  vdd    fill4  0

* cells
xtap    tap    0      hv_tap
xfill1  fill1  0      hv_fill_1
xfill2  fill2  0      hv_fill_2
xfill4  fill4  0      hv_fill_4

.control
op

echo hv_tap
let leak_na = i(vtap) * 1e9
print leak_na

echo hv_fill_1
let leak_na = i(vfill1) * 1e9
print leak_na

echo hv_fill_2
let leak_na = i(vfill2) * 1e9
print leak_na

echo hv_fill_4
let leak_na = i(vfill4) * 1e9
print leak_na
.endc

.end
