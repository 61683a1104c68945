# CMRR, attempt 1: untrimmed

The cmrr row asks 55 dB at 1 kHz as the mean less three sigma of 40 fixed-seed mismatch
samples. Attempt 1 is the amplifier without a trim. It shows how far matching alone reaches,
and it is the analysis behind the input trim of architecture section 3.3.

## Design measured

- cmia as doc/cmia.md describes it, at schematic level.
- R1 and R3 are 8 series legs of 6.05 x 51.47 um rppd each, 17.77 kohm with 2,491 um2 of
  body. The area budget gives R1 and R3 with their dummies 9,000 um2 of footprint
  (architecture section 4), and dummies, heads and spacing make a footprint 1.6 to 1.9 times
  the body (design review DR11). That leaves 2,370 to 2,810 um2 of body each, so 2,491 um2
  is near the largest the area allows. The bandwidth does not bind: half of R1's body and Cy
  put the Y1 pole near 70 MHz.
- The cmrr bench of that time (benches/cmia_cmrr.sp, now replaced by benches/cmrr.py) drove 1 A at 1 kHz into IN1 alone and then into IN2
  alone. From the two gains it printed the signed cm_ratio_untrimmed = Re(Acm / Ad) and
  cmrr_untrimmed_db.

## Measured

`signoff run signoff/cmia.toml` on the working tree that became commit f034c20, before its
noise and swing benches were added. The stretch row cmrr_untrimmed at tt over 40 samples:

| figure | measured | tool |
|---|---|---|
| statistic, mean - 3 sigma | 41.6 dB | median 44.1 dB, 5 % to 95 % 35.5 to 50.0 dB |
| sigma of cm_ratio | 4.78e-4 | 4.71e-4 |
| mean of cm_ratio | +5.1e-5 | |
| chance of 55 dB | | 0.04 % |

Without mismatch CMRR is 98.3 to 101.3 dB over the seven corners, so the systematic error is
near 1e-5 and the spread is all mismatch.

## Analysis

- The tool's sigma (arraysizer.model.mismatch) is the root sum of two terms. The rppd pair
  term comes from the kit's r3_cmc mismatch parameters of rppd and is 4.40e-4. The conveyor
  beta term comes from 20 seeded mismatch runs of one conveyor's Vy to Vx gain and is 1.69e-4.
  The project row cm_spread holds the measured sigma within a factor of 2 of the tool's. It
  was 1.016 in this run.
- An even chance of 55 dB needs sigma near 1.35e-4 (architecture section 3.3). The conveyor
  term alone, 1.69e-4, is above that, so no R1 and R3 area can reach the row untrimmed.
- Resistors with no conveyor term would need the rppd term at 1.35e-4, 3.3 times smaller
  than now: about 26,500 um2 of body each, more than half the amplifier's 40,000 um2.

The row is therefore met with a one-time trim of R3, as architecture section 3.3 plans.

## With the trim in place

The trim's devices draw their own mismatch, so the 40 samples of the trimmed cell are new
draws. With the code held at reset, the same statistic is 43.3 dB and sigma of cm_ratio
4.90e-4 (doc/cmia.md, "CMRR, noise and swing"). Trimmed, the row reads 72.4 dB.
