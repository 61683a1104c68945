* cmia cmrr: common-mode rejection at 1 kHz, untrimmed
* Two AC runs: 1 A into IN1 alone (h1), then into IN2 alone (h2), each gain Iout / Iin into a
* load held at 1.2 V. Ad = (h1 - h2) / 2 and Acm = h1 + h2, so the signed common-mode ratio
* cm_ratio_untrimmed = Re(Acm / Ad) and cmrr_untrimmed_db = -20 log10 |Acm / Ad|. The trim
* and its search come with the input trim; until then the cell has no trim code to set.

XDUT IN1 IN2 OUT VREF VDD VSS cmia
VDD VDD 0 {vdd}
VSS VSS 0 0
I1 0 IN1 dc 0 ac 1
I2 0 IN2 dc 0 ac 0
VOUT OUT 0 1.2

.control
set num_threads=1
ac lin 1 1k 1k
let h1 = i(vout)
alter I1 acmag = 0
alter I2 acmag = 1
ac lin 1 1k 1k
let h2 = i(vout)
let ratio = 2 * (ac1.h1 + h2) / (ac1.h1 - h2)
let cm_ratio_untrimmed = real(ratio)
let cmrr_untrimmed_db = -db(ratio)
print cm_ratio_untrimmed
print cmrr_untrimmed_db
.endc
.end
