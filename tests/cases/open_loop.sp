* open loop: the OTA's loop gain with the loop broken at INN by a large inductor
* INN is driven through 1 F, so T = -v(out). A second OTA, held as a follower at DC
* by its own inductor, hangs its INN on OUT as the closed loop's INN would.
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias ibias 0 10u
xdut vcm inn out ibias vdd 0 ota
vin drive vcm dc 0 ac 1
lbreak out inn 1G
cdrive inn drive 1
rload out vcm 10k
cload out vcm 10p

ibias_replica ibias_replica 0 10u
xreplica vcm replica_inn replica_out ibias_replica vdd 0 ota
lreplica replica_out replica_inn 1G
creplica out replica_inn 1
rload_replica replica_out vcm 10k
cload_replica replica_out vcm 10p

.control
set num_threads=1
ac dec 50 1 1e9
let loop_gain = -v(out)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac open_gain_low find gain_db at=1
meas ac open_ugf_hz when gain_db=0 cross=1
meas ac open_phase_ugf find phase_deg when gain_db=0 cross=1
.endc
