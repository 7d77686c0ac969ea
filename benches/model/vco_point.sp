* VCO frequency at one band and one control level
.include vco_tb.sp
vctrl vcs 0 {v1}
.tran {step} {stop} 0 {step}
.meas tran span1 trig v(vp) val={vdd/2+0.05} rise=1 td={start} targ v(vp) val={vdd/2+0.05} rise={periods+1} td={start}
.meas tran f1 param='periods/span1'
