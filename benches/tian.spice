* Tian's loop-gain measurement, shared by the loop benches
* The deck places a series voltage probe vprobe (from the driving net to the loop's load) and a shunt current probe
* iprobe (into the driving net), both at ac 0, and sets the variables tian_drive (the driving net), tian_from and
* tian_to before this block. It leaves the vectors loop and loop_magnitude in the second ac plot.

.control
alter vprobe ac = 1
ac dec 40 $tian_from $tian_to
set tian_first = $curplot
let v1 = v($tian_drive)
let i1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 $tian_from $tian_to
let v2 = v($tian_drive)
let i2 = i(vprobe)
let loop = -1 / (1 - 1 / (2 * ({$tian_first}.i1 * v2 - {$tian_first}.v1 * i2) + {$tian_first}.v1 + i2))
let loop_magnitude = mag(loop)
.endc
