# Sizing of the unit inverter and of swalt_st6 (`make sizing`)

tt models at 27 C unless stated. Stated low supply for the balance: VDD = 60 mV (where the K = 5 TI-ST starts to show hysteresis). Diffusion areas: ad = as = W x diff.ext.gate.

## 1. P/N strength ratio against gate length

One unit NMOS and one unit PMOS at W = 0.42 um (gate.w.min), the PMOS multiplied by r = m_P/m_N (2^(k/2), 1/512..512); r_bal puts VM at VDD/2. Weak-inversion currents of the two devices cross over with L: SKY130's PMOS is far stronger at L = 0.15 um and far weaker from L = 0.3 um.

| L (um) | 0.15 | 0.18 | 0.2 | 0.21 | 0.22 | 0.23 | 0.24 | 0.25 | 0.26 | 0.28 | 0.3 | 0.35 | 0.4 | 0.5 | 0.65 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| r_bal | out of 1/512..512 | 0.00277 | 0.0362 | 0.1 | 0.235 | 0.482 | 0.887 | 1.5 | 2.39 | 5.45 | 11 | 40.9 | 94.6 | 199 | 262 |

Only near L = 0.22..0.25 um does a balanced unit need no more than a few fingers; there, one finger each suffices once the widths are chosen.

## 2. Widths, one finger each

Template limits from the rule table: NMOS W <= 1.215 um, PMOS W <= 1.56 um. Scanned: L 0.2, 0.21, 0.22, 0.23, 0.24, 0.25, 0.26 um, W in 0.1 um steps from 0.42 um. Balanced (|VM - VDD/2| <= 1 mV): 17 of 756. sigma(VM): 100 tt_mm samples (seeds 1..100).

| L (um) | W_N (um) | W_P (um) | VM (mV) | sigma(VM) (mV) | samples with VM outside the supply | gate area (um2) |
|---|---|---|---|---|---|---|
| 0.22 | 1.2 | 0.9 | 29.97 | 8.97 | 0 | 0.462 |
| 0.22 | 1 | 1.2 | 29.84 | 9.06 **chosen** | 0 | 0.484 |
| 0.26 | 1 | 0.6 | 29.74 | 9.68 | 0 | 0.416 |
| 0.23 | 1.1 | 0.8 | 29.32 | 9.69 | 0 | 0.437 |
| 0.24 | 1.1 | 0.7 | 30.02 | 10.05 | 0 | 0.432 |
| 0.21 | 0.7 | 1.1 | 29.08 | 11.06 | 2 | 0.378 |
| 0.23 | 0.9 | 0.8 | 30.44 | 11.47 | 1 | 0.391 |
| 0.23 | 0.7 | 0.7 | 29.78 | 11.69 | 0 | 0.322 |
| 0.25 | 0.7 | 0.6 | 29.08 | 11.98 | 2 | 0.325 |
| 0.22 | 0.8 | 0.9 | 29.81 | 12.08 | 1 | 0.374 |
| 0.2 | 0.6 | 1.4 | 29.90 | 13.35 | 5 | 0.400 |
| 0.25 | 0.6 | 0.5 | 30.97 | 13.42 | 2 | 0.275 |
| 0.22 | 0.7 | 0.8 | 30.45 | 13.78 | 3 | 0.330 |
| 0.25 | 0.6 | 0.42 | 29.41 | 14.01 | 2 | 0.255 |
| 0.24 | 0.5 | 0.42 | 29.72 | 14.27 | 5 | 0.221 |
| 0.22 | 0.6 | 0.7 | 30.70 | 14.54 | 2 | 0.286 |
| 0.22 | 0.5 | 0.7 | 29.68 | 15.31 | 6 | 0.264 |

**Unit: NMOS W = 1 um, PMOS W = 1.2 um, L = 0.22 um, one finger each.** Why: VM sits 0.16 mV from VDD/2 at 60 mV; the spread of VM under mismatch decides whether a TI-ST shows hysteresis at tens of mV, and this unit's sigma(VM) is within two standard errors of the smallest (sigma <= 10.23 mV; the standard error of sigma from 100 samples is 7 %), where it has the largest gate area (tt_mm draws Vth only; current-factor mismatch falls with area too). Ratios (K = 5, 1/5; st6's feedback) are built from this unit by multiplicity.

## 3. The unit inverter against VDD

| VDD (mV) | 50 | 60 | 75 | 100 | 150 | 200 | 300 | 500 | 1000 | 1800 |
|---|---|---|---|---|---|---|---|---|---|---|
| VM (mV) | 24.8 | 29.8 | 37.3 | 49.7 | 74.3 | 98.9 | 148.0 | 245.5 | 460.6 | 781.6 |
| VM / VDD | 0.497 | 0.497 | 0.498 | 0.497 | 0.496 | 0.494 | 0.493 | 0.491 | 0.461 | 0.434 |
| peak gain | 1.08 | 1.48 | 2.28 | 4.35 | 10.97 | 17.65 | 25.35 | 31.30 | 33.32 | 37.73 |

swalt_inv_1 (the unit inverter) at 1.8 V, tt 25 C: VM = 781.0 mV, peak gain 37.8; FO4 delay (each stage drives four of itself) t_pHL = 112.1 ps, t_pLH = 157.6 ps.

## 4. swalt_st6: feedback strength

Each stack device one unit, each feedback device m_f units; onsets from the hysteresis bench (width > 1 mV), VDD 96..140 mV in 2 mV steps.

| stack m | feedback m | feedback / stack | onset (mV) | width at the top of the grid (mV) |
|---|---|---|---|---|
| 1 | 1 | 1 | 118 | 6.13 |
| 1 | 2 | 2 | 114 **chosen** | 8.93 |
| 1 | 3 | 3 | 118 | 8.79 |
| 2 | 1 | 0.5 | 132 | 2.20 |

Chosen: feedback 2 x the stack device: the lowest onset (ties: the wider window), so the classical cell is compared with the TI-ST at its best.
