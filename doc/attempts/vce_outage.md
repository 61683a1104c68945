# VCE after a supply outage: attempts

Each conveyor now decouples its pmos reference PBC to VDD with MCP, a MOS capacitor of 10
pmos units (200/1 um). This note records the fault it mends, what we tried and the runs.

## The fault

The vce bench's outage run starts at the operating point. The supply falls to 0 V in 2 us,
stays there 10 us and returns in 200 ns, with OUT held at 1.2 V. On the schematic of commit
564ecc3, conveyor 3's Q41 reached 1.68 V at cross_cold and 1.62 V at fast_cold, against the
vce row's 1.5 V.

What the run showed at fast_cold:

- At the end of the 10 us at 0 V, PBC of conveyor 3 sat at -0.24 V and the amplifier's VBP
  at -0.45 V. VBUF and X3 had fallen to about 0.05 V.
- On the return PBC lagged VDD by about 0.8 V. IB3 stayed under 0.07 V for the first 45 ns,
  so the nmos sinks and the cascodes on VBN were off while the fold source conducted.
- C41 rose with VDD while X3 stayed near VBUF, which the VREF buffer had not yet charged.
  At VDD = 1.9 V, C41 was at 1.87 V and X3 at 0.39 V.
- With OUT following the supply instead of held, Q41 stayed under 1.1 V.

## Attempts

All on the schematic, outage run, 1 ns steps unless the row says otherwise. The figure is
the largest VCE of conveyor 3's Q41. "Under 1.10" means Q41 was not among the run's three
largest, which were QR at about its settled 1.34 V and the other conveyors' Q41 under 1.10 V.

| change | cross_cold (V) | fast_cold (V) |
|---|---|---|
| none | 1.676 | 1.619 |
| MOS capacitor PBC to VDD, 2 units (40/1 um) | 1.676 | 1.618 |
| 5 units (100/1 um) | 1.245 | under 1.10 |
| 200 um2 of gate as 20/10 um | 1.124 | under 1.10 |
| 20/10 um on PBC and 10/10 um on the conveyor's VBP | 1.132 | under 1.10 |
| 10 units (200/1 um), as committed | 1.123 (1.136 at 2 ns steps) | 1.098 at 2 ns steps |

- The time step: the unmended netlist at cross_cold gave 1.673, 1.676 and 1.724 V at 0.5,
  1 and 2 ns steps. The bench takes 1 ns.
- The start-up from a dead supply with 10 units: after the 10 ns ramp the peak rose from
  1.23 to 1.27 V at cross_cold and from 1.20 to 1.28 V at cold_low (1.21 V at fast_cold).
  We have not traced why.

## Return times

`doc/attempts/vce_outage_sweep.py` runs the bench's outage deck with the return time changed,
outside CI. "Extracted" takes the two one-X conveyors from their layouts' extraction
(capacitance only) on commit 8377220. The largest VCE of every run is QR's. At the slowest
returns QR rises above its settled VCE while it settles, by up to 16 mV (1.423 V against
1.407 V at cross_cold after a 2 us return).

| netlist | corner | return (ns) | conveyor 3's Q41 (V) |
|---|---|---|---|
| schematic | cross_cold | 10, 50, 100, 150, 200 | 1.131, 1.124, 1.123, 1.125, 1.123 |
| schematic | cross_cold | 300, 500, 1000, 2000 | 1.121, 1.121, 1.121, 1.121 |
| schematic | fast_cold | 50, 100, 150, 500 | 1.101, 1.098, 1.097, 1.094 |
| schematic | tt | 50, 100, 150, 500 | 1.074, 1.072, 1.068, 1.028 |
| schematic | cold_low | 50, 100, 150, 500 | 1.089, 1.090, 1.090, 1.043 |
| extracted | cross_cold | 100, 150, 200 | 1.144, 1.151, 1.154 |
| extracted | fast_cold | 100, 150, 200 | 1.105, 1.112, 1.094 |
| extracted | tt | 100, 150, 200 | 1.066, 1.062, 1.064 |
| extracted | cold_low | 100, 150, 200 | 1.092, 1.094, 1.095 |

These runs used ngspice's default integration. The bench now runs the outage with Gear and
reltol = 1e-4: with the default the step collapsed some 20 ns after the return at hot_low
and at 10 of the 16 crossings at 125 C. At cross_cold with a 200 ns return both read
conveyor 3's Q41 at 1.1229 V, and on the netlist of commit 564ecc3 at 1.684 V (Gear) and
1.676 V (default).
