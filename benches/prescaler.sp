EMEL prescaler division ratio and supply current
* CPU time of one run at tt: 44 to 64 s on one thread of a machine shared with
* other runs, both runs together, with the prescaler on its schematic; each run
* logs its own

.include $ROOT/circuits/emel_prescaler.sp
.include $ROOT/benches/ports.sp

* Supply, reference and ammeters
* The supply ramps up in 20 ns, because the operating point at full supply
* fails on a NaN in the HBTs' self-heating with the sine sources at zero.
* The bench's 10 uA stands in for emel_bias's ipre until the bias has it.
vsup vdd 0 pwl(0 0 20n {vdd})
vipre vdd vcc 0
viref vdd iref_top 0
iref iref_top ib 10u
vpd pd 0 0

* Input of the run
* Each run starts the prescaler afresh, because a period that spans a change
* of frequency holds a count that the latency shifts. To drive the prescaler
* from the VCO and its buffer, replace xdrive with them and step their band
* and vtune between the runs as input_frequency is stepped here.
.param input_amplitude=0.05 input_frequency=280meg swallow=1
xdrive inp inn 0 prescaler_driver amplitude={input_amplitude} frequency={input_frequency}

* Swallow counter stand-in
* Counting starts at the first fdiv edge after start rises. A register chain
* clocked by fdiv's rising edge commands 16 for the first two counted periods
* and 17 for the next two. With swallow set it then toggles mc every period.
* mc only ever moves a few ns after an fdiv edge.
vstart start 0 pwl(0 0 60n 0 61n 1)
vswallow swallow 0 {swallow}
vfixed fixed 0 0
acount [fdiv start swallow fixed] [fdiv_d start_d swallow_d fixed_d] bridge_in
astage1 start_d fdiv_d fixed_d fixed_d stage1 stage1_n register
astage2 stage1 fdiv_d fixed_d fixed_d stage2 stage2_n register
astage3 stage2 fdiv_d fixed_d fixed_d stage3 stage3_n register
agate_toggle [stage3 swallow_d] toggle and
atoggle_n toggle toggle_n inverter
agate_t [toggle mc_n] pick_toggle and
agate_l [toggle_n stage1] pick_level and
anext [pick_toggle pick_level] next or
aregister next fdiv_d fixed_d fixed_d mc_q mc_n register
aout [mc_q] [mc_unit] bridge_out
bmc mc_emf 0 v = v(vdd) * v(mc_unit)
rmc mc_emf mc 1k
.model bridge_in adc_bridge(in_low=0.5 in_high=0.8)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model inverter d_inverter
.model and d_and
.model or d_or
.model register d_dff(ic=0)

xpre vcc 0 inp inn mc fdiv ib pd emel_prescaler
cfdiv fdiv 0 0.5p

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(start) v(inp) v(inn) v(fdiv) v(mc) i(vipre) i(viref)

* Run at 280 MHz: mc low, high, then toggled
tran 40p 550n 0 40p
let vin = v(inp) - v(inn)
let idd = i(vipre) + i(viref)
wrdata high.dat vin v(fdiv) v(mc) idd v(vdd) v(start)

* Run at 170 MHz: mc low, then high
alterparam input_frequency=170meg
alterparam swallow=0
reset
tran 40p 550n 0 40p
let vin = v(inp) - v(inn)
let idd = i(vipre) + i(viref)
wrdata low.dat vin v(fdiv) v(mc) idd v(vdd) v(start)

* Log the run's CPU time, the unit of the CI budget
shell tclsh $ROOT/benches/post/cpu_time.tcl
.endc
.end
