ENNDZ noise bench: pump output current noise with static switch gates, an estimate for a clocked circuit
* the pump and bias are drawn inside the core, so they are simulated here from their schematics
.include circuit/enndz_bias.sp
.include circuit/enndz_cp.sp

* the ac value only names the input of the noise analysis
vsupply vdd 0 {vdd} ac 1
iref vdd iref 10u
riref vdd iref 5meg
ciref iref 0 1p
xbias vdd 0 iref vbp vbpc vbn vbnc ota_bias enndz_bias

* both sources steered into CPOUT, the state of the overlap
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
xcp vdd 0 up upb dn dnb cpout dummy vbp vbpc vbn vbnc enndz_cp
xota vdd 0 cpout dummy dummy ota_bias enndz_ota
cwire_dummy dummy 0 30f

* output held at 0.55 V; the sensing source turns its current into a voltage of 1 V per A for .noise
vcp_meter cpout cpout_hold 0
vhold cpout_hold 0 0.55
hsense sense 0 vcp_meter 1

* KLU gives wrong .noise results, so the sparse solver is used
.options sparse
.control
set num_threads=1

* spot densities, one point each
noise v(sense) vsupply lin 1 10k 10k
let na_10k = onoise_spectrum * 1e12
echo both_on_10k_pa = $&na_10k
noise v(sense) vsupply lin 1 1meg 1meg
let na_1m = onoise_spectrum * 1e12
echo both_on_1m_pa = $&na_1m
.endc
.end
