bitline write margin of one ppn10t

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
* Device bypass skips the row load while only the cell under test moves. A
* false initial solution cannot pass unseen, because a cell that starts at 0
* never falls through half and its measure then fails.
.options klu bypass=1

vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}

* Margin
* The word line stays high while each bitline in turn ramps slowly from vdd
* to 0 through 1 kOhm. The word line drops between the two ramps so that the
* restored bitline cannot disturb the freshly written 0.
rpa_m pa_m high 1k
rpb_m pb_m high 1k
rren_m ren_m vss 1k
vwen_m wen_m_src 0 pwl(0 0 50n 0 50.1n {vdd} 160n {vdd} 160.1n 0 175n 0 175.1n {vdd} 290n {vdd})
rwen_m wen_m wen_m_src 1k
xrow_m pa_m pb_m wen_m ren_m wl_m rwl_m vdd vss row_driver
xload_m wl_m rwl_m wl_m_far rwl_m_far vdd vss row_load
xmargin wl_m_far rwl_m_far wbl_m wblb_m rbl_m vdd vss ppn10t
rrbl_m rbl_m high 1k
vwbl_m wbl_m_src 0 pwl(0 {vdd} 55n {vdd} 155n 0 165n 0 165.1n {vdd})
rwbl_m wbl_m wbl_m_src 1k
vwblb_m wblb_m_src 0 pwl(0 {vdd} 180n {vdd} 280n 0)
rwblb_m wblb_m wblb_m_src 1k
.ic v(xmargin.q)={vdd} v(xmargin.qb)=0

.control
save v(vdd) v(wbl_m) v(wblb_m) v(xmargin.q) v(xmargin.qb)

* margin
* Each search starts where the word line opens, because a weak sample can
* flip there with both bitlines still at vdd, and its margin is then vdd.
tran 0.2n 290n
let half = v(vdd)[0] / 2
meas tran wbl_flip find v(wbl_m) when v(xmargin.q)=half fall=1 from=50n
meas tran wblb_flip find v(wblb_m) when v(xmargin.qb)=half fall=1 from=175n
let margin_mv = 1000 * min(wbl_flip, wblb_flip)
print margin_mv
.endc
.end
