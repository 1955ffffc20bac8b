word line release of one ppn10t

* One row of load
* Sixteen cells on the same ladder as a row of faintleak_array (5 Ohm and
* 1 fF a column, 0.25 fF from wl to rwl), with the far-end tap left for the
* cell under test. Their bitlines sit at the idle level.
.subckt row_load wl rwl wl_far rwl_far vdd vss
r_wl0 wl wl0 5
r_rwl0 rwl rwl0 5
c_wl0 wl0 vss 1f
c_rwl0 rwl0 vss 1f
ck0 wl0 rwl0 0.25f
x0 wl0 rwl0 vss vss vdd vdd vss ppn10t
r_wl1 wl0 wl1 5
r_rwl1 rwl0 rwl1 5
c_wl1 wl1 vss 1f
c_rwl1 rwl1 vss 1f
ck1 wl1 rwl1 0.25f
x1 wl1 rwl1 vss vss vdd vdd vss ppn10t
r_wl2 wl1 wl2 5
r_rwl2 rwl1 rwl2 5
c_wl2 wl2 vss 1f
c_rwl2 rwl2 vss 1f
ck2 wl2 rwl2 0.25f
x2 wl2 rwl2 vss vss vdd vdd vss ppn10t
r_wl3 wl2 wl3 5
r_rwl3 rwl2 rwl3 5
c_wl3 wl3 vss 1f
c_rwl3 rwl3 vss 1f
ck3 wl3 rwl3 0.25f
x3 wl3 rwl3 vss vss vdd vdd vss ppn10t
r_wl4 wl3 wl4 5
r_rwl4 rwl3 rwl4 5
c_wl4 wl4 vss 1f
c_rwl4 rwl4 vss 1f
ck4 wl4 rwl4 0.25f
x4 wl4 rwl4 vss vss vdd vdd vss ppn10t
r_wl5 wl4 wl5 5
r_rwl5 rwl4 rwl5 5
c_wl5 wl5 vss 1f
c_rwl5 rwl5 vss 1f
ck5 wl5 rwl5 0.25f
x5 wl5 rwl5 vss vss vdd vdd vss ppn10t
r_wl6 wl5 wl6 5
r_rwl6 rwl5 rwl6 5
c_wl6 wl6 vss 1f
c_rwl6 rwl6 vss 1f
ck6 wl6 rwl6 0.25f
x6 wl6 rwl6 vss vss vdd vdd vss ppn10t
r_wl7 wl6 wl7 5
r_rwl7 rwl6 rwl7 5
c_wl7 wl7 vss 1f
c_rwl7 rwl7 vss 1f
ck7 wl7 rwl7 0.25f
x7 wl7 rwl7 vss vss vdd vdd vss ppn10t
r_wl8 wl7 wl8 5
r_rwl8 rwl7 rwl8 5
c_wl8 wl8 vss 1f
c_rwl8 rwl8 vss 1f
ck8 wl8 rwl8 0.25f
x8 wl8 rwl8 vss vss vdd vdd vss ppn10t
r_wl9 wl8 wl9 5
r_rwl9 rwl8 rwl9 5
c_wl9 wl9 vss 1f
c_rwl9 rwl9 vss 1f
ck9 wl9 rwl9 0.25f
x9 wl9 rwl9 vss vss vdd vdd vss ppn10t
r_wl10 wl9 wl10 5
r_rwl10 rwl9 rwl10 5
c_wl10 wl10 vss 1f
c_rwl10 rwl10 vss 1f
ck10 wl10 rwl10 0.25f
x10 wl10 rwl10 vss vss vdd vdd vss ppn10t
r_wl11 wl10 wl11 5
r_rwl11 rwl10 rwl11 5
c_wl11 wl11 vss 1f
c_rwl11 rwl11 vss 1f
ck11 wl11 rwl11 0.25f
x11 wl11 rwl11 vss vss vdd vdd vss ppn10t
r_wl12 wl11 wl12 5
r_rwl12 rwl11 rwl12 5
c_wl12 wl12 vss 1f
c_rwl12 rwl12 vss 1f
ck12 wl12 rwl12 0.25f
x12 wl12 rwl12 vss vss vdd vdd vss ppn10t
r_wl13 wl12 wl13 5
r_rwl13 rwl12 rwl13 5
c_wl13 wl13 vss 1f
c_rwl13 rwl13 vss 1f
ck13 wl13 rwl13 0.25f
x13 wl13 rwl13 vss vss vdd vdd vss ppn10t
r_wl14 wl13 wl14 5
r_rwl14 rwl13 rwl14 5
c_wl14 wl14 vss 1f
c_rwl14 rwl14 vss 1f
ck14 wl14 rwl14 0.25f
x14 wl14 rwl14 vss vss vdd vdd vss ppn10t
r_wl15 wl14 wl15 5
r_rwl15 rwl14 rwl15 5
c_wl15 wl15 vss 1f
c_rwl15 rwl15 vss 1f
ck15 wl15 rwl15 0.25f
x15 wl15 rwl15 vss vss vdd vdd vss ppn10t
r_wl16 wl15 wl_far 5
r_rwl16 rwl15 rwl_far 5
c_wl16 wl_far vss 1f
c_rwl16 rwl_far vss 1f
ck16 wl_far rwl_far 0.25f
.ends

* Solver
* Device bypass skips the row loads while their nodes hold still. Bypass can
* settle an initial solution falsely, so the written cell's start state is
* checked before its first write.
.options klu bypass=1

vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}

* Release
* A real row and the dummy row that times the write drivers, both driven
* from the same wen. The cell under test sits at the far end of the real row,
* and each bitline carries what a bitline of faintleak_array does (extracted
* wiring and the other cells' access devices). Here wl_rep drives one write
* driver against sixteen in the core, so its edge is faster and the bitlines
* let go earlier than in the core, which leaves the figure on the safe side.
vwen_r wen_r_src 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0)
rwen_r wen_r wen_r_src 1k
vd_r d_r_src 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
rd_r d_r d_r_src 1k
rpa_r pa_r high 1k
rpb_r pb_r high 1k
rren_r ren_r vss 1k
xrow_r pa_r pb_r wen_r ren_r wl_r rwl_r vdd vss row_driver
xload_r wl_r rwl_r wl_far rwl_far vdd vss row_load
xcell wl_far rwl_far wbl wblb rbl_r vdd vss ppn10t
rrbl_r rbl_r high 1k
xrow_d pa_r pb_r wen_r ren_r wl_d rwl_d vdd vss row_driver
xload_d wl_d rwl_d wl_rep rwl_rep vdd vss row_load
xdummy wl_rep rwl_rep vss vss vdd vdd vss ppn10t
xwrite d_r wen_r wl_rep wbl wblb vdd vss write_driver
* Bitline wiring of the drawn array's extraction, which make bitlines gives as
* wbl 13.38 to 13.50 fF and wblb 22.31 to 23.03 fF a column. The lower figures
* are taken, as a lighter bitline falls sooner after the word line. The column's
* 15 other cells, word lines low, bring their access drains.
cwbl wbl vss 13.38f
cwblb wblb vss 22.31f
xcolumn1 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn2 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn3 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn4 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn5 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn6 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn7 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn8 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn9 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn10 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn11 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn12 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn13 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn14 vss vss wbl wblb rbl_r vdd vss ppn10t
xcolumn15 vss vss wbl wblb rbl_r vdd vss ppn10t
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
save v(vdd) v(wl_far) v(wbl) v(wblb) v(xcell.q)

* release, on fine steps
tran 20p 14n
let low = 0.3
let tenth = 0.9 * v(vdd)[0]
meas tran wl_closed_1 when v(wl_far)=low fall=1
meas tran wbl_falls when v(wbl)=tenth fall=1 from=4n
meas tran wl_closed_0 when v(wl_far)=low fall=2
meas tran wblb_falls when v(wblb)=tenth fall=1 from=10n
let wl_release_ps = 1e12 * min(wbl_falls - wl_closed_1, wblb_falls - wl_closed_0)
print wl_release_ps

* start state, and both words after the release
let half = v(vdd)[0] / 2
meas tran q_start find v(xcell.q) at=0.5n
meas tran q_after_1 find v(xcell.q) at=7n
meas tran q_after_0 find v(xcell.q) at=14n
let write_errors = (q_start gt half) + (q_after_1 lt half) + (q_after_0 gt half)
print write_errors
.endc
.end
