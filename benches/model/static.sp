static.sp: tap weights, output resistance, quad-source level, tank and VGA of ricfir
* ============================================================================
* static.sp: DC and AC runs of ricfir for the DAC model
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/inc/env.inc
.include $SIGNOFF_DIR/ricfir.spice

.param shift=20m
.csparam shift={shift}

* ---------------------------------------------------------------------------
* Supplies, clock held low, LO static, control pins, load
* ---------------------------------------------------------------------------

* With clk low the latches are transparent, so the inputs set every switch.
vsup vdd 0 {vdd}
vrf vdd_rf 0 {vdd}
vclk c0 0 0
rclk c0 clk 50
xlo lo_p lo_n 0 lo_source
xtune tune1 tune0 0 tune_pins vhigh={vdd} code={tune_dac}
xtune_rf tune_rf1 tune_rf0 0 tune_pins vhigh={vdd} code={tune_rf}
xgain vga_code3 vga_code2 vga_code1 vga_code0 0 gain_pins vhigh={vdd} step=0
xload out_p out_n 0 out_load

* Differential test current into the DAC tank for the AC run, none at DC.
* The tank nodes are internal to ricfir, so the source reaches them by
* their hierarchical names.
itest xdut.dac_n xdut.dac_p dc 0 ac 1

* ---------------------------------------------------------------------------
* Switch inputs from the state number sel
* ---------------------------------------------------------------------------

* sel 0 dumps every tap, sel 1 to 20 puts tap sel-1 alone at +1, and sel 21
* to 40 puts taps 0 to sel-21 at +1. One DC sweep steps through them all,
* because each point then starts from the last. Separate operating points
* each fell back to gmin stepping and took about a second apiece.
.func plus(s, k) {u(0.5 - abs(s - k - 1)) + u(s - 20.5)*u(s - 20.5 - k)}
vsel sel 0 0
vn nsw 0 0
bp0 p0 0 v={vdd}*plus(v(sel), 0)
bp1 p1 0 v={vdd}*plus(v(sel), 1)
bp2 p2 0 v={vdd}*plus(v(sel), 2)
bp3 p3 0 v={vdd}*plus(v(sel), 3)
bp4 p4 0 v={vdd}*plus(v(sel), 4)
bp5 p5 0 v={vdd}*plus(v(sel), 5)
bp6 p6 0 v={vdd}*plus(v(sel), 6)
bp7 p7 0 v={vdd}*plus(v(sel), 7)
bp8 p8 0 v={vdd}*plus(v(sel), 8)
bp9 p9 0 v={vdd}*plus(v(sel), 9)
bp10 p10 0 v={vdd}*plus(v(sel), 10)
bp11 p11 0 v={vdd}*plus(v(sel), 11)
bp12 p12 0 v={vdd}*plus(v(sel), 12)
bp13 p13 0 v={vdd}*plus(v(sel), 13)
bp14 p14 0 v={vdd}*plus(v(sel), 14)
bp15 p15 0 v={vdd}*plus(v(sel), 15)
bp16 p16 0 v={vdd}*plus(v(sel), 16)
bp17 p17 0 v={vdd}*plus(v(sel), 17)
bp18 p18 0 v={vdd}*plus(v(sel), 18)
bp19 p19 0 v={vdd}*plus(v(sel), 19)
bd0 d0 0 v={vdd}*(1 - plus(v(sel), 0))
bd1 d1 0 v={vdd}*(1 - plus(v(sel), 1))
bd2 d2 0 v={vdd}*(1 - plus(v(sel), 2))
bd3 d3 0 v={vdd}*(1 - plus(v(sel), 3))
bd4 d4 0 v={vdd}*(1 - plus(v(sel), 4))
bd5 d5 0 v={vdd}*(1 - plus(v(sel), 5))
bd6 d6 0 v={vdd}*(1 - plus(v(sel), 6))
bd7 d7 0 v={vdd}*(1 - plus(v(sel), 7))
bd8 d8 0 v={vdd}*(1 - plus(v(sel), 8))
bd9 d9 0 v={vdd}*(1 - plus(v(sel), 9))
bd10 d10 0 v={vdd}*(1 - plus(v(sel), 10))
bd11 d11 0 v={vdd}*(1 - plus(v(sel), 11))
bd12 d12 0 v={vdd}*(1 - plus(v(sel), 12))
bd13 d13 0 v={vdd}*(1 - plus(v(sel), 13))
bd14 d14 0 v={vdd}*(1 - plus(v(sel), 14))
bd15 d15 0 v={vdd}*(1 - plus(v(sel), 15))
bd16 d16 0 v={vdd}*(1 - plus(v(sel), 16))
bd17 d17 0 v={vdd}*(1 - plus(v(sel), 17))
bd18 d18 0 v={vdd}*(1 - plus(v(sel), 18))
bd19 d19 0 v={vdd}*(1 - plus(v(sel), 19))

xdut vdd vdd_rf 0 lo_p lo_n clk p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17
+ p18 p19 nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw nsw
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ tune1 tune0 tune_rf1 tune_rf0 vga_code3 vga_code2 vga_code1 vga_code0 out_p out_n 0 ricfir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Dump, one tap at a time, then taps 0 to k
* ---------------------------------------------------------------------------

* Currents are taken out of the quad pins, toward the taps.
dc vsel 0 40 1
let i_ifp=-v.xdut.xcore.vmeter_ifp#branch
let i_ifn=-v.xdut.xcore.vmeter_ifn#branch
let v_ifp=v(xdut.xcore.ifp)
let v_ifn=v(xdut.xcore.ifn)
wrdata model_states.txt i_ifp i_ifn v_ifp v_ifn

* ---------------------------------------------------------------------------
* Every tap at +1, the tap side of ifp moved by -shift, 0 and +shift
* ---------------------------------------------------------------------------

alter vsel dc=40
let low=-shift
dc v.xdut.xcore.vmeter_ifp $&low $&shift $&shift
let i_ifp=-v.xdut.xcore.vmeter_ifp#branch
let v_ifp=v(xdut.xcore.ifp)
wrdata model_shift.txt i_ifp v_ifp

* ---------------------------------------------------------------------------
* DAC tank as the quad and VGA load it, and the VGA's gain, every tap at +1
* ---------------------------------------------------------------------------

alter v.xdut.xcore.vmeter_ifp dc=0
ac lin 401 1g 3g
let z=v(xdut.dac_p) - v(xdut.dac_n)
let g=(v(out_p) - v(out_n))/z
let z_re=real(z)
let z_im=imag(z)
let g_re=real(g)
let g_im=imag(g)
wrdata model_tank.txt z_re z_im g_re g_im
.endc
.end
