* KRIQ control logic power at 20 MHz

* corner
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vsup=1.2
* Gear integration stopped at clock edges with "timestep too small" between
* 1.65 us and 3.0 us in five of six runs, so the deck integrates with trap.
.option method=trap reltol=1e-4

* the kit's cells and the logic as make logic writes it
.include sg13g2_stdcell.spice
.include ../build/logic/kriq_ctrl.spice

* the logic's own supply, which alone is measured
vdd vdd 0 {vsup}

* clock, reset and enable from kit buffers on a supply of their own
* The buffers are the drivers that the flow's constraints assume.
vbench vbench 0 {vsup}
vclk clk_src 0 pulse(0 {vsup} 0 1n 1n 24n 50n)
xclk clk clk_src vbench 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 0 20n 0 21n {vsup})
xrst rst_n rst_src vbench 0 sg13g2_buf_4
ven en_src 0 pwl(0 0 50n 0 51n {vsup})
xen en en_src vbench 0 sg13g2_buf_4

* comparator in place of the master
* CMP shows MP above MN once the trim code passes an offset of 37.4 codes, so
* the search must end at code 37. It holds its decision while AZ shorts the
* master's outputs and regenerates with a 20 ns time constant after AZ falls.
* Its thresholds are smooth tanh functions, so that no B source has a step.
.param offset_code=37.4
.func high(x) {0.5 + 0.5*tanh(20*(x - 0.6))}
bcode code 0 v = 32*high(v(otrim5)) + 16*high(v(otrim4)) + 8*high(v(otrim3))
+ + 4*high(v(otrim2)) + 2*high(v(otrim1)) + high(v(otrim0))
bsign sign 0 v = {vsup}*(0.5 + 0.5*tanh(4*(v(code) - offset_code)))
bhold 0 held i = 50u*(1 - high(v(az)))*(v(sign) - v(held))
chold held 0 1p
rheld held 0 1g
bcmp cmp_src 0 v = {vsup}*high(v(held))
xcmp cmp cmp_src vbench 0 sg13g2_buf_4

* logic with 10 fF on every output
xctrl clk rst_n en cmp pd_n az qen kick ready otrim5 otrim4 otrim3 otrim2 otrim1 otrim0 vdd 0 kriq_ctrl
cpd_n pd_n 0 10f
caz az 0 10f
cqen qen 0 10f
ckick kick 0 10f
cready ready 0 10f
cotrim5 otrim5 0 10f
cotrim4 otrim4 0 10f
cotrim3 otrim3 0 10f
cotrim2 otrim2 0 10f
cotrim1 otrim1 0 10f
cotrim0 otrim0 0 10f

.control
set num_threads=1
save i(vdd) v(clk) v(code) v(kick) v(ready)
tran 1n 15u 0 10n

* a measure that fails keeps its old value, so each starts from -1
let kick_rise = -1
let code_end = -1
let ready_end = -1
let i_search = 1
let i_count = 1

* the search ran: KICK rose, the code is 37 and READY is still low
meas tran kick_rise when v(kick)=0.6 rise=1
meas tran code_end find v(code) at=15u
meas tran ready_end find v(ready) at=15u
if kick_rise < 0 | abs(code_end - 37) > 0.1 | ready_end > 0.6 | ready_end < 0
    echo logic_power: the offset search did not run as expected
    quit 1
end

* clock edge at the logic's pin, 10% to 90%
let clk_rise = -1
meas tran clk_rise trig v(clk) val=0.12 rise=40 targ v(clk) val=1.08 rise=40
let clk_rise_ns = 1e9*clk_rise

* supply current and power over the search and over the count that follows
let search_start = 0.1u
let count_start = kick_rise + 0.5u
meas tran i_search avg i(vdd) from=$&search_start to=$&kick_rise
meas tran i_count avg i(vdd) from=$&count_start to=15u
if i_search > 0 | i_count > 0
    echo logic_power: a current measure failed
    quit 1
end
let search_window_us = 1e6*(kick_rise - search_start)
let count_window_us = 1e6*(15u - count_start)
let search_ua = -1e6*i_search
let count_ua = -1e6*i_count
let search_uw = 1.2*search_ua
let count_uw = 1.2*count_ua
let kick_us = 1e6*kick_rise
echo logic_power: clk_rise_ns = $&clk_rise_ns
echo logic_power: kick_us = $&kick_us
echo logic_power: code_end = $&code_end
echo logic_power: search_window_us = $&search_window_us
echo logic_power: search_current_ua = $&search_ua
echo logic_power: search_power_uw = $&search_uw
echo logic_power: count_window_us = $&count_window_us
echo logic_power: count_current_ua = $&count_ua
echo logic_power: count_power_uw = $&count_uw
.endc

.end
