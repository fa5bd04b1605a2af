buffer: ac_outbuf duty cycle and edges at 800 MHz, ac_refbuf edges and REFBD delay at 100 MHz

* supplies, one for each buffer for its power
vdd vdd 0 {vdd}
vss vss 0 0
voutbuf vdd_outbuf 0 {vdd}
vrefbuf vdd_refbuf 0 {vdd}

* 800 MHz, 50 % clock through a kit inverter as MUX
vclock clock 0 pulse(0 {vdd} 0.2n 100p 100p 525p 1.25n)
xmux_drive clock vss vss vdd vdd mux sky130_fd_sc_hd__inv_2
cw_mux mux vss 9f

xoutbuf mux clk_out vdd_outbuf vss ac_outbuf

* PHY clock entry and its wire
cphy clk_out vss 200f
cw_clk_out clk_out vss 15f

* 100 MHz reference through a kit inverter as REF_IN
vref ref 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xref_drive ref vss vss vdd vdd ref_in sky130_fd_sc_hd__inv_2

xrefbuf ref_in refb refbd vdd_refbuf vss ac_refbuf

* REFB gates (divider and controller clock) and the top-level wire
cgates_refb refb vss 42f
cw_refb refb vss 18f

* REFBD into the mux's reference input, the FBREF gate and the sign detector, with its wire.
* The kit inverter stands in for ac_early's input until that block is drawn.
xmux line refbd sel mux_out vdd vss ac_ring_mux
vline line 0 0
vsel sel 0 {vdd}
cmux_out mux_out vss 20f
xfbref refbd vdd fbref vdd vss ac_divider_and2
cfbref fbref vss 8f
xearly refbd vss vss vdd vdd nc_early sky130_fd_sc_hd__inv_1
cw_refbd refbd vss 18f

.tran 5p 22n

.control
run

meas tran supply find v(vdd) at=1n
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply

* duty cycle over the last four periods, from rise 12 to rise 16
meas tran t_first when v(clk_out)=$&half rise=12
meas tran t_last when v(clk_out)=$&half rise=16
let period = (t_last - t_first)/4
let high_time = 0
let cycle = 12
while cycle < 16
  meas tran t_rise when v(clk_out)=$&half rise=$&cycle
  meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_rise
  let high_time = high_time + t_fall - t_rise
  let cycle = cycle + 1
end
let duty_pct = high_time/(4*period)*100
print duty_pct

* output edges, 20 to 80 %
meas tran out_rise_s trig v(clk_out) val=$&low rise=14 targ v(clk_out) val=$&high rise=14
meas tran out_fall_s trig v(clk_out) val=$&high fall=14 targ v(clk_out) val=$&low fall=14
let out_rise_ps = out_rise_s*1e12
let out_fall_ps = out_fall_s*1e12
print out_rise_ps out_fall_ps

* outbuf power over the same four periods
meas tran ioutbuf avg i(voutbuf) from=$&t_first to=$&t_last
let power_mw = -ioutbuf*supply*1e3
print power_mw

* REFB edges, 20 to 80 %, and refbuf power over one reference period
meas tran refb_rise_s trig v(refb) val=$&low rise=2 targ v(refb) val=$&high rise=2
meas tran refb_fall_s trig v(refb) val=$&high fall=2 targ v(refb) val=$&low fall=2
let refb_rise_ps = refb_rise_s*1e12
let refb_fall_ps = refb_fall_s*1e12
print refb_rise_ps refb_fall_ps

* REFBD edges and its delay after REFB
meas tran refbd_rise_s trig v(refbd) val=$&low rise=2 targ v(refbd) val=$&high rise=2
meas tran refbd_fall_s trig v(refbd) val=$&high fall=2 targ v(refbd) val=$&low fall=2
meas tran refbd_delay_s trig v(refb) val=$&half rise=2 targ v(refbd) val=$&half rise=2
meas tran refbd_delay_fall_s trig v(refb) val=$&half fall=2 targ v(refbd) val=$&half fall=2
let refbd_rise_ps = refbd_rise_s*1e12
let refbd_fall_ps = refbd_fall_s*1e12
let refbd_delay_ns = refbd_delay_s*1e9
let refbd_delay_fall_ns = refbd_delay_fall_s*1e9
print refbd_rise_ps refbd_fall_ps refbd_delay_ns refbd_delay_fall_ns
meas tran irefbuf avg i(vrefbuf) from=10n to=20n
let refbuf_power_mw = -irefbuf*supply*1e3
print refbuf_power_mw
.endc

.end
