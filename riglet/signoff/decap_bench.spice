* riglet decap bench: {cell} at {corner} ({name}); riglet/signoff/decap.py fills the fields.
* VPWR (and VPB) ramps by {dv} V centred on VDD against VGND (and VNB) at 0;
* the charge drawn from the VPWR source over the ramp and its settling, less the
* leakage over the same time, divided by the step is the capacitance.
.lib "{lib}" {section}
.include "{netlist}"
.temp {temp}
.option method=gear reltol=1e-6 abstol=1e-16 vntol=1e-9 chgtol=1e-20
Vvpwr vpwr 0 DC {vdd} PWL(0 {v0} {t_ramp} {v0} {t_ramp_end} {v1} {t_stop} {v1})
{dut}
.control
op
let ileak = -i(Vvpwr)
echo RIG leak_a $&ileak
tran {t_step} {t_stop} 0 {t_step}
meas tran q integ i(Vvpwr) from={t_ramp} to={t_stop}
meas tran i_before avg i(Vvpwr) from={t_avg0} to={t_ramp}
meas tran i_after avg i(Vvpwr) from={t_avg1} to={t_stop}
echo RIG q_c $&q
echo RIG i_before_a $&i_before
echo RIG i_after_a $&i_after
.endc
.end
