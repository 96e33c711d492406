# Crossings of the corrector on IHP SG13G2

The corrector bench is to be run once, from the schematics, at the three crossings that the kit's corners leave out, at every point of the corrector's rows. One of them has been run.

At ff, 125 °C and 1.14 V (`make crossings_sg13g2` on commit ac1fb1f, circuits of commit 54d80af, 2026-12-24, which ran `signoff sim signoff/dcc_sg13g2.toml corrector --corner ff --at temp=125 --at vdd=1.14`), every row is met on the schematic:

| Row | Points | Value | Limit |
|---|---|---|---|
| duty_low | 35, 50 and 65% at 1.0 and 1.5 GHz, four seeds | 48.67% (35%, 1.5 GHz) | at least 48% |
| duty_high | the same | 51.11% (35%, 1.5 GHz) | at most 52% |
| duty_wide_low (stretch) | 25 and 75% at 1.0 and 1.5 GHz | 48.39% (25%, 1.5 GHz) | at least 48% |
| duty_wide_high (stretch) | the same | 51.36% (25%, 1.5 GHz) | at most 52% |
| wake | 1.0 and 1.5 GHz | 84.4 ns (1.0 GHz) | at most 400 ns |
| power | 1.5 GHz, 50% | 0.509 mW | at most 1.0 mW |
| standby | 125 °C | 1.20 µA | at most 5 µA |

The crossings with the passives at the other side, ss at 125 °C with best-case passives and ff at −40 °C with worst-case passives, gave no value in the same run. `signoff sim --at res=bcs` (and cap, hbt) adds a parameter and keeps the corner's own passive models, so every run stopped on "Undefined parameter [bcs]". Those two crossings need a header of their own and are on `signoff/pending` (dcc_sg13g2_crossings).
