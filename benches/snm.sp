* Bazlow butterfly read SNM, one open cell per configuration
* ------------------------------------------------------------------------------
* snm.sp                read-SNM butterfly curves of c0 to c3
* ------------------------------------------------------------------------------

.include cells/halfcell_c0.sp
.include cells/halfcell_c1.sp
.include cells/halfcell_c2.sp
.include cells/halfcell_c3.sp

* Supply and input sweep
vdd vdd 0 {vdd}
vin in  0 0

* Open cells, BL and WL at VDD
xa_c0 in a_c0 vdd vdd vdd 0 halfcell_c0
xb_c0 in b_c0 vdd vdd vdd 0 halfcell_c0
xa_c1 in a_c1 vdd vdd vdd 0 halfcell_c1
xb_c1 in b_c1 vdd vdd vdd 0 halfcell_c1
xa_c2 in a_c2 vdd vdd vdd 0 halfcell_c2
xb_c2 in b_c2 vdd vdd vdd 0 halfcell_c2
xa_c3 in a_c3 vdd vdd vdd 0 halfcell_c3
xb_c3 in b_c3 vdd vdd vdd 0 halfcell_c3

.dc vin 0 {vdd} 0.002

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save a_c0 b_c0 a_c1 b_c1 a_c2 b_c2 a_c3 b_c3
run
wrdata snm_curves.txt v(a_c0) v(b_c0) v(a_c1) v(b_c1) v(a_c2) v(b_c2) v(a_c3) v(b_c3)
.endc

.end
