* ============================================================================
* switch_bank.inc: the twenty switch cells as the logic drives them
* ============================================================================

* ---------------------------------------------------------------------------
* Input drive of one switch cell
* ---------------------------------------------------------------------------

* 3.7 kohm is the output resistance of sg13g2_buf_1 (see taps_logic.inc).
* Every input has its own, as from the logic.
.subckt tap_drive p n d sp sn sd
rp p sp 3.7k
rn n sn 3.7k
rd d sd 3.7k
.ends tap_drive

* ---------------------------------------------------------------------------
* One driven switch cell with ammeters on its drain and +1 paths
* ---------------------------------------------------------------------------

* The tap current enters at tap through vtap and leaves through vplus into
* ifp and vminus into ifn: i(v.xbank.xtap5.vtap), v(xbank.xtap5.xcell.gp).
* A dumped tap sends half its current through each.
.subckt driven_switch vdd vss vsw clk p n d tap ifp ifn units=1
xdrive p n d sp sn sd tap_drive
vtap ts tap 0
xcell vdd vss vsw clk sp sn sd ts ip in ifswitch units={units}
vplus ifp ip 0
vminus ifn in 0
.ends driven_switch

* ---------------------------------------------------------------------------
* Twenty taps on one set of inputs
* ---------------------------------------------------------------------------

.subckt switch_bank vdd vss vsw clk p n d t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 ifp ifn
xtap0 vdd vss vsw clk p n d t0 ifp ifn driven_switch units={units0}
xtap1 vdd vss vsw clk p n d t1 ifp ifn driven_switch units={units1}
xtap2 vdd vss vsw clk p n d t2 ifp ifn driven_switch units={units2}
xtap3 vdd vss vsw clk p n d t3 ifp ifn driven_switch units={units3}
xtap4 vdd vss vsw clk p n d t4 ifp ifn driven_switch units={units4}
xtap5 vdd vss vsw clk p n d t5 ifp ifn driven_switch units={units5}
xtap6 vdd vss vsw clk p n d t6 ifp ifn driven_switch units={units6}
xtap7 vdd vss vsw clk p n d t7 ifp ifn driven_switch units={units7}
xtap8 vdd vss vsw clk p n d t8 ifp ifn driven_switch units={units8}
xtap9 vdd vss vsw clk p n d t9 ifp ifn driven_switch units={units9}
xtap10 vdd vss vsw clk p n d t10 ifp ifn driven_switch units={units10}
xtap11 vdd vss vsw clk p n d t11 ifp ifn driven_switch units={units11}
xtap12 vdd vss vsw clk p n d t12 ifp ifn driven_switch units={units12}
xtap13 vdd vss vsw clk p n d t13 ifp ifn driven_switch units={units13}
xtap14 vdd vss vsw clk p n d t14 ifp ifn driven_switch units={units14}
xtap15 vdd vss vsw clk p n d t15 ifp ifn driven_switch units={units15}
xtap16 vdd vss vsw clk p n d t16 ifp ifn driven_switch units={units16}
xtap17 vdd vss vsw clk p n d t17 ifp ifn driven_switch units={units17}
xtap18 vdd vss vsw clk p n d t18 ifp ifn driven_switch units={units18}
xtap19 vdd vss vsw clk p n d t19 ifp ifn driven_switch units={units19}
.ends switch_bank

* ---------------------------------------------------------------------------
* Input drive of the twenty taps of ricfir_core on one set of inputs
* ---------------------------------------------------------------------------

.subckt drive_bank p n d sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11
+ sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8
+ sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sd0 sd1 sd2 sd3 sd4
+ sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16 sd17 sd18 sd19
xdrive0 p n d sp0 sn0 sd0 tap_drive
xdrive1 p n d sp1 sn1 sd1 tap_drive
xdrive2 p n d sp2 sn2 sd2 tap_drive
xdrive3 p n d sp3 sn3 sd3 tap_drive
xdrive4 p n d sp4 sn4 sd4 tap_drive
xdrive5 p n d sp5 sn5 sd5 tap_drive
xdrive6 p n d sp6 sn6 sd6 tap_drive
xdrive7 p n d sp7 sn7 sd7 tap_drive
xdrive8 p n d sp8 sn8 sd8 tap_drive
xdrive9 p n d sp9 sn9 sd9 tap_drive
xdrive10 p n d sp10 sn10 sd10 tap_drive
xdrive11 p n d sp11 sn11 sd11 tap_drive
xdrive12 p n d sp12 sn12 sd12 tap_drive
xdrive13 p n d sp13 sn13 sd13 tap_drive
xdrive14 p n d sp14 sn14 sd14 tap_drive
xdrive15 p n d sp15 sn15 sd15 tap_drive
xdrive16 p n d sp16 sn16 sd16 tap_drive
xdrive17 p n d sp17 sn17 sd17 tap_drive
xdrive18 p n d sp18 sn18 sd18 tap_drive
xdrive19 p n d sp19 sn19 sd19 tap_drive
.ends drive_bank
