* psrr open loop: the OTA's gain from INN and from VDD at 1 kHz, in two AC runs
* The loop is broken at INN as in open_loop.sp, so the DC point is the follower's.
* A replica OTA hangs its INN on OUT as the closed loop's INN would.
vdd vdd 0 dc {vdd} ac 0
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

* input run
ac lin 1 1e3 1e3
let input_db = db(v(out))
echo open_input_db = $&input_db

* supply run
alter vin acmag = 0
alter vdd acmag = 1
ac lin 1 1e3 1e3
let supply_db = db(v(out))
echo open_supply_db = $&supply_db
.endc
