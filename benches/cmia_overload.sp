* cmia overload: the inputs to 20 times full scale (design review DR27)
* Full scale of targets/chip1.toml: 1 uA differential in, 2 uA common mode on each input,
* 20 uA out. 1 V on D is 1 uA of differential input, pulled from IN1 and pushed into IN2;
* 1 V on C pulls 1 uA from each input. The inputs ramp slowly against the amplifier's
* bandwidth, so each point is a DC point: a DC sweep found no operating point at cross_cold
* at 1.5 uA, whatever its step. The post script divides the least output beyond full scale
* by the full-scale output.

* The trim at its reset code, 16: TRIM4 on VDD, TRIM3 to TRIM0 on VSS.
XDUT IN1 IN2 OUT VREF VSS VSS VSS VSS VDD VDD VSS cmia
VDD VDD 0 {vdd}
VSS VSS 0 0
* A 2 us pulse of 20 uA each way, whose recovery is timed, then ramps from 0 to 20 uA and
* to -20 uA in 10 us, and the common mode to 40 uA and to -40 uA. The pulses rise in 100 ns
* and fall in 500 ns, and the ramps return in 1 us: a 10 ns step back from -40 uA of common
* mode stopped the run at three corners.
VD D 0 pwl(0 0 1u 0 1.1u 20 3u 20 3.5u 0 9u 0 9.1u -20 11u -20 11.5u 0 17u 0 27u 20 28u 20
+ 29u 0 30u 0 40u -20 41u -20 42u 0)
VC C 0 pwl(0 0 43u 0 53u 40 54u 0 56u 0 66u -40)
G1 IN1 0 D 0 0.5u
G2 0 IN2 D 0 0.5u
G3 IN1 0 C 0 1u
G4 IN2 0 C 0 1u
VOUT OUT 0 1.2
* Gear integration and a relative tolerance of 1e-4: with ngspice's defaults the time step
* collapsed on an HBT at a pulse's edge at some corners and crossings, and the output crept
* back after the pulses over microseconds, a tail that a tighter tolerance does not show.
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 5n 66u 0 10n
meas tran iout_zero avg i(vout) from=0.5u to=1u
meas tran vref_zero avg v(vref) from=0.5u to=1u

* BEYOND FULL SCALE
* 1.5 uA and more of differential input: from 17.75 us on the way up, from 30.75 us down.
let out_ua = i(vout) * 1e6
meas tran beyond_plus_ua min out_ua from=17.75u to=28u
let minus_ua = -out_ua
meas tran beyond_minus_ua min minus_ua from=30.75u to=41u
print beyond_plus_ua
print beyond_minus_ua

* COMMON MODE AND VREF
* Over the ramps, the steps back to zero left out.
let ramps = ((time gt 17u) * (time lt 28u) + (time gt 30u) * (time lt 41u)
+ + (time gt 43u) * (time lt 53u) + (time gt 56u) * (time lt 66u))
let cm_ua = abs(i(vout) - iout_zero) * 1e6 * ((time gt 43u) * (time lt 53u) + (time gt 56u) * (time lt 66u))
meas tran cm_iout_max_ua max cm_ua from=43u to=66u
let vref_mv = abs(v(vref) - vref_zero) * 1e3 * ramps
meas tran vref_excursion_mv max vref_mv from=17u to=66u
print cm_iout_max_ua
print vref_excursion_mv

* RECOVERY
* From the end of each pulse until the output is back within 1 % of full scale of its
* value before; 5.5 us at most, as the window ends there.
let miss = abs(i(vout) - iout_zero)
let miss_plus = miss * (time gt 3.5u) * (time lt 9u)
let miss_minus = miss * (time gt 11.5u) * (time lt 17u)
meas tran back_plus when miss_plus=0.2u fall=LAST
meas tran back_minus when miss_minus=0.2u fall=LAST
let recovery_us = max(back_plus - 3.5u, back_minus - 11.5u) * 1e6
print recovery_us
.endc
.end
