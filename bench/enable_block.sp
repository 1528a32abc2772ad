krestel_enable alone: every output's level and both standby switches in five input states
* a: ena low, en 1010, standby: run low, stby, off0..off3 high, vp held at vdd, x held at vss
* b: ena high, en 1111, running: run and stby as their name, off0..off3 low, both switches open
* c: ena high, en 1010 and d: ena high, en 0101: each off follows its own enable inverted
* e: ena high, en 1111, hold high: every off high, both switches open
* an input high is the supply node itself, so that the levels follow vdd
* vp and x each have 1 Mohm to the other rail, so that a switch is seen both holding its node and letting go

vsup vdd 0 {vdd}

xena vdd 0 0 vdd 0 vdd 0 vp_a x_a run_a stby_a off0_a off1_a off2_a off3_a 0 krestel_enable
rvpa vp_a 0 1meg
rxa x_a vdd 1meg

xenb vdd 0 vdd vdd vdd vdd vdd vp_b x_b run_b stby_b off0_b off1_b off2_b off3_b 0 krestel_enable
rvpb vp_b 0 1meg
rxb x_b vdd 1meg

xenc vdd 0 vdd vdd 0 vdd 0 vp_c x_c run_c stby_c off0_c off1_c off2_c off3_c 0 krestel_enable
rvpc vp_c 0 1meg
rxc x_c vdd 1meg

xend vdd 0 vdd 0 vdd 0 vdd vp_d x_d run_d stby_d off0_d off1_d off2_d off3_d 0 krestel_enable
rvpd vp_d 0 1meg
rxd x_d vdd 1meg

xene vdd 0 vdd vdd vdd vdd vdd vp_e x_e run_e stby_e off0_e off1_e off2_e off3_e vdd krestel_enable
rvpe vp_e 0 1meg
rxe x_e vdd 1meg

.control
set num_threads=1
op
let hi = v(vdd)
let tol = 0.1 * hi
* a node is wrong when it lies more than 10% of vdd from the rail that it should be at
let wrong = 0
* a: standby
let wrong = wrong + (abs(v(run_a)) gt tol) + (abs(v(stby_a) - hi) gt tol)
let wrong = wrong + (abs(v(off0_a) - hi) gt tol) + (abs(v(off1_a) - hi) gt tol)
let wrong = wrong + (abs(v(off2_a) - hi) gt tol) + (abs(v(off3_a) - hi) gt tol)
let wrong = wrong + (abs(v(vp_a) - hi) gt tol) + (abs(v(x_a)) gt tol)
* b: running, every output on
let wrong = wrong + (abs(v(run_b) - hi) gt tol) + (abs(v(stby_b)) gt tol)
let wrong = wrong + (abs(v(off0_b)) gt tol) + (abs(v(off1_b)) gt tol)
let wrong = wrong + (abs(v(off2_b)) gt tol) + (abs(v(off3_b)) gt tol)
let wrong = wrong + (abs(v(vp_b)) gt tol) + (abs(v(x_b) - hi) gt tol)
* c: en 1010, so off 0101
let wrong = wrong + (abs(v(run_c) - hi) gt tol) + (abs(v(stby_c)) gt tol)
let wrong = wrong + (abs(v(off0_c)) gt tol) + (abs(v(off1_c) - hi) gt tol)
let wrong = wrong + (abs(v(off2_c)) gt tol) + (abs(v(off3_c) - hi) gt tol)
let wrong = wrong + (abs(v(vp_c)) gt tol) + (abs(v(x_c) - hi) gt tol)
* d: en 0101, so off 1010
let wrong = wrong + (abs(v(run_d) - hi) gt tol) + (abs(v(stby_d)) gt tol)
let wrong = wrong + (abs(v(off0_d) - hi) gt tol) + (abs(v(off1_d)) gt tol)
let wrong = wrong + (abs(v(off2_d) - hi) gt tol) + (abs(v(off3_d)) gt tol)
let wrong = wrong + (abs(v(vp_d)) gt tol) + (abs(v(x_d) - hi) gt tol)
* e: held by the start-up, so every off high
let wrong = wrong + (abs(v(run_e) - hi) gt tol) + (abs(v(stby_e)) gt tol)
let wrong = wrong + (abs(v(off0_e) - hi) gt tol) + (abs(v(off1_e) - hi) gt tol)
let wrong = wrong + (abs(v(off2_e) - hi) gt tol) + (abs(v(off3_e) - hi) gt tol)
let wrong = wrong + (abs(v(vp_e)) gt tol) + (abs(v(x_e) - hi) gt tol)
echo "wrong_outputs = $&wrong"
.endc
.end
