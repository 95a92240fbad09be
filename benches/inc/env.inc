* ============================================================================
* env.inc: bench sources and loads common to every bench
* ============================================================================

* ---------------------------------------------------------------------------
* Frequency plan
* ---------------------------------------------------------------------------

.param flo=2027meg
.param tlo={1/flo}
.param ts={8/flo}

* Routed slow-corner clock-to-output of the tap logic, 1.072 ns in the flow
* bench (tco_slow_max_ns), rounded up to 1.10 ns
.param tco=1.10n

* LO-to-clock phase in eighths of an LO period
* At phase 2 the clock rises a quarter LO period after an LO zero crossing.
* The switches follow the clk fall by 0.3 to 0.5 ns, and this moves their
* change away from the LO zero crossings at the quad gates.
.param phase=2
.param tphase={phase*tlo/8}

* ---------------------------------------------------------------------------
* Tank tune codes of the IP, tune1 and tune_rf1 the MSB
* ---------------------------------------------------------------------------

* The DAC tank's code gave the highest output carrier of the rf bench at tt,
* because the VGA's input capacitance pulls it low. The VGA tank sits at
* code 1, taken when code 0 put the split-tail VGA's compression at ff,
* 1.32 V, 85 C over 1 dB (design notes section 1.31). With the
* pseudo-differential VGA code 0 gives 0.06 dB more carrier at tt, too
* little to move every figure for.
.param tune_dac=0
.param tune_rf=1

* ---------------------------------------------------------------------------
* LO: -3 dBm available from 50 ohm a side, 0 dBm differential, from t = 0
* ---------------------------------------------------------------------------

* 0.447 V open-circuit a side gives +-0.224 V into the matched 100 ohm
.subckt lo_source lo_p lo_n vss
vp sp vss sin(0 0.447 {flo} 0 0 0)
vn sn vss sin(0 0.447 {flo} 0 0 180)
rp sp lo_p 50
rn sn lo_n 50
.ends lo_source

* ---------------------------------------------------------------------------
* Sample clock: starts low, first rise at t_first, 60 ps edges, 50 ohm
* ---------------------------------------------------------------------------

.subckt clk_source clk vss vhigh=1.2 t_first=3.9467n
vclk c0 vss pulse(0 {vhigh} {t_first} 60p 60p {ts/2-60p} {ts})
rclk c0 clk 50
.ends clk_source

* ---------------------------------------------------------------------------
* Output load: 100 ohm differential, 150 fF a side for the next stage
* ---------------------------------------------------------------------------

.subckt out_load out_p out_n vss
rload out_p out_n 100
cp out_p vss 150f
cn out_n vss 150f
.ends out_load

* ---------------------------------------------------------------------------
* Static control pins: tune code on two pins, VGA gain code on four
* ---------------------------------------------------------------------------

.subckt tune_pins tune1 tune0 vss vhigh=1.2 code=2
vt1 tune1 vss {vhigh*floor(code/2)}
vt0 tune0 vss {vhigh*(code - 2*floor(code/2))}
.ends tune_pins

* Thermometer code: vga_code0 is high from step 1 on, vga_code3 at step 4 alone.
.subckt gain_pins code3 code2 code1 code0 vss vhigh=1.2 step=0
vc3 code3 vss {vhigh*(step > 3)}
vc2 code2 vss {vhigh*(step > 2)}
vc1 code1 vss {vhigh*(step > 1)}
vc0 code0 vss {vhigh*(step > 0)}
.ends gain_pins
