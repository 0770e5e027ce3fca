* runner case: the output never crosses the target, so the .meas fails
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
VDD VDD 0 1.2
VSS VSS 0 0
VA A 0 PWL(0 0 50p 0 100p 1.2)
XDUT Y A VDD VSS sg13g2_inv_1
CLOAD Y 0 1f
.control
set num_threads=1
tran 1p 0.3n
meas tran delay trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 rise=1
echo point p0 delay=$&delay
.endc
.end
