picket-therm front end supply rejection
* ---------------------------------------------------------------------------
* front_end_supply.sp   current ratio of the front end at both supplies
* ---------------------------------------------------------------------------
* The blocks of picket_analog are placed here with a meter in series with
* each VCO's ictl input, so that the current ratio I_T/I_R can be read
* without the VCOs' frequencies.

.include cells.inc
.param vdd=1.8

* supply and enable
vsupply vdd 0 {vdd}
renable vdd en 10k

* front end, loops closed
xbias  vdd 0 en ib1 ib2                           bias
xpnp   e1 e2 0                                    pnp_pair
xamp1  vdd 0 en ib1 x e1 ptat                     opamp
xptat  vdd 0 en ptat x e1 e2 ictl_t ictl_r        ptat_core
xamp2  vdd 0 en ib2 e1 fb ctat                    opamp
xctat  vdd 0 en ctat fb ictl_r                    ctat_core

* oscillators behind their meters
vmeter_t ictl_tv ictl_t 0
vmeter_r ictl_rv ictl_r 0
xvco_t vdd 0 en ictl_tv ring_t                    vco
xvco_r vdd 0 en ictl_rv ring_r                    vco
xsplit vdd 0 en ictl_rv                           ictl_split
xbuf_t vdd 0 ring_t fout_t                        level_buffer
xbuf_r vdd 0 ring_r fout_r                        level_buffer
xload_t fout_t 0 0 vdd vdd sense_t sky130_fd_sc_hd__buf_2
xload_r fout_r 0 0 vdd vdd sense_r sky130_fd_sc_hd__buf_2

.control
set num_threads=1
alter vsupply dc=1.62
op
let mu_low = i(vmeter_t)/i(vmeter_r)
echo "mu_low = $&mu_low"
set low = $&mu_low
alter vsupply dc=1.98
op
let mu_high = i(vmeter_t)/i(vmeter_r)
echo "mu_high = $&mu_high"
let mu_change = abs(mu_high - $low)
echo "mu_change = $&mu_change"
.endc

.end
