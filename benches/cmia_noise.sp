* cmia noise: input-referred differential current noise at 100 kHz
* The output current into a load held at 1.2 V is sensed by a current-controlled voltage
* source of 1 V/A, whose noise density is the output noise in A/rtHz. Dividing it by the
* differential gain Iout / (Iin1 - Iin2) at 100 kHz gives in_pa_rthz.

* The trim at its reset code, 16: TRIM4 on VDD, TRIM3 to TRIM0 on VSS.
XDUT IN1 IN2 OUT VREF VSS VSS VSS VSS VDD VDD VSS cmia
VDD VDD 0 {vdd}
VSS VSS 0 0
I1 0 IN1 dc 0 ac 0.5
I2 0 IN2 dc 0 ac 0.5 180
VOUT OUTS 0 1.2
VSENSE OUT OUTS 0
HSENSE NSENSE 0 VSENSE 1
RSENSE NSENSE 0 1g

.control
set num_threads=1
ac lin 1 100k 100k
let ad = mag(i(vsense))
noise v(nsense) I1 lin 1 100k 100k
setplot noise1
let in_pa_rthz = onoise_spectrum / ac1.ad * 1e12
print in_pa_rthz
.endc
.end
