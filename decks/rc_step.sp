* RC step response at the trip points of a switch-resistance model

* Circuit values
.param rval=1k
.param cval=100f
.param vdd=1.2

* Step timing
.param tstep=10p
.param tedge=1p

* Discharge: input falls from VDD, capacitor starts at VDD
vdis in_dis 0 pulse('vdd' 0 'tstep' 'tedge' 'tedge' 10n 20n)
rdis in_dis out_dis 'rval'
cdis out_dis 0 'cval'

* Charge: input rises from 0, capacitor starts at 0
vchg in_chg 0 pulse(0 'vdd' 'tstep' 'tedge' 'tedge' 10n 20n)
rchg in_chg out_chg 'rval'
cchg out_chg 0 'cval'

* Hold both capacitors at their starting voltage
.ic v(out_dis)='vdd' v(out_chg)=0

.tran 0.5p 2n 0 0.5p

* Measure from the input half-swing point to each output crossing
.meas tran t_dis_50 trig v(in_dis) val='0.5*vdd' fall=1 targ v(out_dis) val='0.50*vdd' fall=1
.meas tran t_dis_35 trig v(in_dis) val='0.5*vdd' fall=1 targ v(out_dis) val='0.35*vdd' fall=1
.meas tran t_dis_10 trig v(in_dis) val='0.5*vdd' fall=1 targ v(out_dis) val='0.10*vdd' fall=1
.meas tran t_chg_50 trig v(in_chg) val='0.5*vdd' rise=1 targ v(out_chg) val='0.50*vdd' rise=1
.meas tran t_chg_65 trig v(in_chg) val='0.5*vdd' rise=1 targ v(out_chg) val='0.65*vdd' rise=1
.meas tran t_chg_90 trig v(in_chg) val='0.5*vdd' rise=1 targ v(out_chg) val='0.90*vdd' rise=1

.end
