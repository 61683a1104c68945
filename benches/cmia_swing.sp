* cmia swing: largest output amplitude at 100 kHz with THD under 1 %
* A differential sine at 100 kHz, Iin1 = +a/2 and Iin2 = -a/2, at seven amplitudes a chosen
* for 20 to 60 uA out at 26 dB. Each run is three periods; fourier reads the last of them.
* The output drives a load held at 1.2 V. The post script takes the largest fundamental whose
* THD is under 1 % as iout_pk_ua.

.param amp=1u
* The trim at its reset code, 16: TRIM4 on VDD, TRIM3 to TRIM0 on VSS.
XDUT IN1 IN2 OUT VREF VSS VSS VSS VSS VDD VDD VSS cmia
VDD VDD 0 {vdd}
VSS VSS 0 0
I1 0 IN1 dc 0 sin(0 {amp / 2} 100k)
I2 0 IN2 dc 0 sin(0 {-amp / 2} 100k)
VOUT OUT 0 1.2

.control
set num_threads=1
foreach a 0.1u 0.25u 0.5u 1.0u 1.5u 2.0u 2.5u
  alterparam amp = $a
  reset
  tran 20n 30u 15u 20n
  fourier 100k i(vout)
  echo "swing_run = $a"
end
.endc
.end
