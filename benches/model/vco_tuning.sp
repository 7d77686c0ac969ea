* VCO frequency at one band and five control levels, each counted after its own settling time
.include vco_tb.sp
vctrl vcs 0 pwl(0 {v1} {start+dwell-ramp} {v1} {start+dwell} {v2} {start+2*dwell-ramp} {v2} {start+2*dwell} {v3}
+ {start+3*dwell-ramp} {v3} {start+3*dwell} {v4} {start+4*dwell-ramp} {v4} {start+4*dwell} {v5})
.tran {step} {start+5*dwell} 0 {step}
.meas tran span1 trig v(vp) val={vdd/2+0.05} rise=1 td={start} targ v(vp) val={vdd/2+0.05} rise={periods+1} td={start}
.meas tran span2 trig v(vp) val={vdd/2+0.05} rise=1 td={start+dwell+settle} targ v(vp) val={vdd/2+0.05} rise={periods+1} td={start+dwell+settle}
.meas tran span3 trig v(vp) val={vdd/2+0.05} rise=1 td={start+2*dwell+settle} targ v(vp) val={vdd/2+0.05} rise={periods+1} td={start+2*dwell+settle}
.meas tran span4 trig v(vp) val={vdd/2+0.05} rise=1 td={start+3*dwell+settle} targ v(vp) val={vdd/2+0.05} rise={periods+1} td={start+3*dwell+settle}
.meas tran span5 trig v(vp) val={vdd/2+0.05} rise=1 td={start+4*dwell+settle} targ v(vp) val={vdd/2+0.05} rise={periods+1} td={start+4*dwell+settle}
.meas tran f1 param='periods/span1'
.meas tran f2 param='periods/span2'
.meas tran f3 param='periods/span3'
.meas tran f4 param='periods/span4'
.meas tran f5 param='periods/span5'
