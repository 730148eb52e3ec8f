* wakebiquad wake-up under wake_ctrl, the RTL running in Icarus through d_cosim
.include $ROOT/spice/wakebiquad.spice
.include $ROOT/benches/fixture.spice

.param tclk=31.25n
.param first_edge={tclk/2}
.param wake_edge=32
.param stop_edge={wake_edge+102}  ; fail would rise at edge wake_edge+97
.csparam tclk={tclk}
.csparam first_edge={first_edge}
.csparam stop_time={first_edge+stop_edge*tclk}

* SUPPLIES AND SOURCES
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vref cm 0 {vcm}
rcm cm vcm 50
rin1 cm vin1 50
rin2 cm vin2 50
rin3 cm vin3 50

xdut vdd 0 pd vcm vin1 vin2 vin3 hp bp bpn lp ready wakebiquad
xnext vddl 0 vcm hp bp bpn lp next_stage

* CLOCK, RESET AND WAKE
* rst_n falls at 0.5 ns, not at 0. d_cosim holds every output low until
* Icarus first runs, and only an edge of rst_n resets the flops, so the macro
* starts awake and sleeps from here to the wake edge. wake rises 0.4 ns after
* a clock edge, as from a flop of the system.
vclk clk_in 0 pulse(0 {vdd} {first_edge} 0.1n 0.1n {tclk/2-0.1n} {tclk})
vrst rst_in 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 {first_edge+3.5*tclk} 0 {first_edge+3.5*tclk+0.1n} {vdd})
vwake wake_in 0 pwl(0 0 {first_edge+wake_edge*tclk+0.4n} 0 {first_edge+wake_edge*tclk+0.5n} {vdd})

* CONTROLLER
ain [clk_in rst_in wake_in ready] [clk rst_n wake ready_a] to_logic
actl [clk rst_n wake ready_a] [pd_q ready_q fail_q] wake_ctrl
apd [pd_q] [pd] pd_driver
aflags [wake ready_q fail_q] [wake_seen ready_seen fail_seen] to_flag

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model wake_ctrl d_cosim simulation="ivlng" sim_args=["wake_ctrl.vvp"] delay=0.3n  ; clock to Q of sky130_fd_sc_hd__dfrtp_1
.model to_flag dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

* PD edges of sky130_fd_sc_hd__buf_16 into 0.23 pF at tt, 20-80% rise 0.25 ns
* and fall 0.14 ns (sky130_fd_sc_hd__tt_025C_1v80.lib). The conveyor headers
* load PD with about 1.6 pF, into which the same cell gives 1.6 ns and 0.8 ns.
.model pd_driver dac_bridge out_low=0 out_high={vdd} t_rise=0.25n t_fall=0.14n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell sh $ROOT/benches/wake_cosim.sh $ROOT/rtl/wake_ctrl.sv wake_ctrl.vvp
save v(pd) v(ready) v(wake_seen) v(ready_seen) v(fail_seen)
tran 2n $&stop_time 0 2n
wrdata wake_cosim.dat v(pd) v(ready) v(ready_seen) v(fail_seen)

* CYCLES AND TIMEOUT
* A failed meas leaves ready_time at -1.
let ready_time = -1
meas tran wake_time when v(wake_seen)=0.5 rise=1
meas tran ready_time when v(ready_seen)=0.5 rise=1
meas tran fail_peak max v(fail_seen)
let fail_rose = fail_peak gt 0.5
print fail_rose
if ready_time > 0
  let wake_ready_cycles = floor((ready_time - first_edge)/tclk) - floor((wake_time - first_edge)/tclk)
  print wake_ready_cycles
else
  echo ready never rose and wake_ready_cycles has no figure
end
.endc
.end
