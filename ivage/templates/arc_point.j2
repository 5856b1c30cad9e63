alterparam ramp={{ point.ramp }}
alterparam t1={{ point.t1 }}
alterparam t2={{ point.t2 }}
alterparam cload={{ point.load }}
reset
tran {{ point.step }} {{ point.stop }}
meas tran delay1 trig v(rel) val={{ vmid }} {{ in1 }}=1 targ v(out) val={{ vmid }} {{ out1 }}=1
meas tran slew1 trig v(out) val={{ slew1_from }} {{ out1 }}=1 targ v(out) val={{ slew1_to }} {{ out1 }}=1
meas tran delay2 trig v(rel) val={{ vmid }} {{ in2 }}=1 targ v(out) val={{ vmid }} {{ out2 }}=1
meas tran slew2 trig v(out) val={{ slew2_from }} {{ out2 }}=1 targ v(out) val={{ slew2_to }} {{ out2 }}=1
meas tran settle1 find v(out) at={{ point.t2 }}
meas tran settle2 find v(out) at={{ point.last }}
echo "ivage: delay1=$&delay1 slew1=$&slew1 delay2=$&delay2 slew2=$&slew2 settle1=$&settle1 settle2=$&settle2"
destroy all
