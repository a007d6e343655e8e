# Slope factor n of the unit devices

Unit devices from `cells/inv_1.cdl`; SKY130 corners tt, ss, ff at 27 C (phi_t = 25.865 mV). Made by `science/slope.py`.

| device | model | W/L (um) | corner | n (gm/Id) | at \|Vgs\| (mV) | Id there | n (swing) | S (mV/dec) | decade (mV) |
|---|---|---|---|---|---|---|---|---|---|
| nfet (XMN) | sky130_fd_pr__nfet_01v8 | 1/0.22 | tt | 1.3123 | 186.0 | 1.65e-12 A | 1.3125 | 78.17 | 149.0..227.0 |
| pfet (XMP) | sky130_fd_pr__pfet_01v8 | 1.2/0.22 | tt | 1.3416 | 120.0 | 2.2e-13 A | 1.3427 | 79.97 | 82.0..162.0 |
| nfet (XMN) | sky130_fd_pr__nfet_01v8 | 1/0.22 | ss | 1.3410 | 208.0 | 1.71e-12 A | 1.3411 | 79.87 | 170.0..249.0 |
| pfet (XMP) | sky130_fd_pr__pfet_01v8 | 1.2/0.22 | ss | 1.3318 | 166.5 | 2.37e-13 A | 1.3330 | 79.39 | 129.0..208.0 |
| nfet (XMN) | sky130_fd_pr__nfet_01v8 | 1/0.22 | ff | 1.2795 | 164.5 | 1.58e-12 A | 1.2797 | 76.21 | 129.0..205.0 |
| pfet (XMP) | sky130_fd_pr__pfet_01v8 | 1.2/0.22 | ff | 1.3518 | 72.0 | 2.09e-13 A | 1.3532 | 80.59 | 33.0..113.0 |

Largest difference between the methods: 0.10% (gate: 1%); every n in (1, 2).

Plateau (|Vgs| where gm/Id-n stays within 1 % of its minimum): tt nfet 88..338 mV; tt pfet 68..188 mV; ss nfet 106..365 mV; ss pfet 113..235 mV; ff nfet 70..312 mV; ff pfet 20..138 mV.

## Method

- Bias: source = bulk = 0 (PMOS mirrored: source = bulk = 1.8 V), |Vds| = 100 mV, |Vgs| 0..600 mV. Diffusion: ad = as = w * 0.25 um, pd = ps = 2 (w + 0.25 um) (diff.ext.gate).
- gm/Id: gm = the BSIM4 instance's operating-point `gm` (analytic, inside the kit's subckt), Id = the drain terminal current (its voltage source), 0.5 mV steps; n = Id / (gm phi_t) at the maximum of gm/Id.
- Swing: own sweep (1 mV steps), least-squares line of log10(Id) against Vgs over one decade of current; the steepest decade of the sweep; n = S / (phi_t ln 10).
- The tolerance 1%: the fit averages gm/Id over a decade (about 80 mV) around the maximum, so n_swing is a little above n_gmid (measured at most 0.10 %, pfet ff); 1 % is ten times that and moves V_DDH of eq. (6) by only about 0.3 mV (dV_DDH/dn = 23 mV at K = 5, n = 1.3).
- Below the plateau gm/Id falls because the drain current there carries the drain junction leakage (about 1 fA, independent of Vgs), not because n changes: the maximum is the slope factor.
- ngspice options: `gmin=1e-18 abstol=1e-19 reltol=1e-4 vntol=1e-7 itl1=1000 itl2=1000`.
