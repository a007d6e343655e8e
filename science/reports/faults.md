# Faults drawn in layout

Each fault is drawn into a copy of a generated cell's .mag (science/layout_faults.py, the shapes found by KLayout connectivity on a GDS Magic wrote from the copy); the damaged copy and a clean copy go through sign-off's LVS (netgen), sign-off's contact count and sign-off's R+C extraction, then the hysteresis bench on the extracted cell alone (science/faults.py). The acceptance of use case 1 is judged with the other cells' clean extracted onsets (record hysteresis/extracted). Boxes are in .mag units (0.005 um).

| fault | cell | drawn | LVS | contact count | hysteresis became (damaged) | clean copy | acceptance catches it |
|---|---|---|---|---|---|---|---|
| cut_tist_k5 | swalt_tist_k5 | gap in the drain diffusion, 10 shape(s) | fail | pass | onset none: 30-250 amplifier | onset 60 mV, LVS pass, count pass | yes, it fails |
| cut_tist_k1 | swalt_tist_k1 | gap in the drain diffusion, 2 shape(s) | fail | pass | onset none: 30-250 amplifier | onset 70 mV, LVS pass, count pass | yes, it fails |
| contacts_tist_k5 | swalt_tist_k5 | every ndiffc of one node removed, 2 shape(s) | fail | fail | onset none: 30-60 amplifier, 70-250 noswitch | onset 60 mV, LVS pass, count pass | yes, it fails |

## cut_tist_k5: caught

VDD 30:250:10 mV.

```
cut_tist_k5: gap in the drain diffusion in swalt_tist_k5
  drawn: n drain of the gate at (1.055, 0.815) um [235, 63, 243, 263]
  drawn: n drain of the gate at (1.560, 0.815) um [281, 63, 288, 263]
  drawn: n drain of the gate at (2.065, 0.815) um [437, 63, 445, 263]
  drawn: n drain of the gate at (2.570, 0.815) um [483, 63, 490, 263]
  drawn: n drain of the gate at (3.075, 0.815) um [639, 63, 647, 263]
  drawn: p drain of the gate at (1.055, 3.165) um [235, 513, 243, 753]
  drawn: p drain of the gate at (1.560, 3.165) um [281, 513, 288, 753]
  drawn: p drain of the gate at (2.065, 3.165) um [437, 513, 445, 753]
  drawn: p drain of the gate at (2.570, 3.165) um [483, 513, 490, 753]
  drawn: p drain of the gate at (3.075, 3.165) um [639, 513, 647, 753]
  damaged: LVS Netlists do not match.; contact count agrees
    drains of the transistors gated by X: a_233_513# (gates X), a_233_63# (gates X), a_288_513# (gates X), a_288_63# (gates X), a_435_513# (gates X), a_435_63# (gates X), a_490_513# (gates X), a_490_63# (gates X), a_637_513# (gates X), a_637_63# (gates X)
    bench: onset none mV; 30-250 amplifier
  clean: LVS Circuits match uniquely.; contact count agrees
    drains of the transistors gated by X: Z (gates A/X)
    bench: onset 60 mV; 30-50 amplifier, 60 hysteresis 39.9, 70-250 stuck
  acceptance, clean extracted onsets: PASS
  acceptance with the damaged cell: FAIL: swalt_tist_k5: no onset of hysteresis in the sweep
  acceptance catches it: yes, it fails
  caught: lvs yes, own_nodes yes, bench yes; control passes: lvs yes, contacts yes, bench yes, own_nodes yes
```

## cut_tist_k1: caught

VDD 30:250:10 mV.

```
cut_tist_k1: gap in the drain diffusion in swalt_tist_k1
  drawn: n drain of the gate at (1.145, 0.815) um [253, 63, 261, 263]
  drawn: p drain of the gate at (1.145, 3.165) um [253, 513, 261, 753]
  damaged: LVS Netlists do not match.; contact count agrees
    drains of the transistors gated by X: a_251_513# (gates X), a_251_63# (gates X)
    bench: onset none mV; 30-250 amplifier
  clean: LVS Circuits match uniquely.; contact count agrees
    drains of the transistors gated by X: Z (gates A/X)
    bench: onset 70 mV; 30-60 amplifier, 70-240 hysteresis 12.3..225.8, 250 stuck
  acceptance, clean extracted onsets: PASS
  acceptance with the damaged cell: FAIL: swalt_tist_k1: no onset of hysteresis in the sweep
  acceptance catches it: yes, it fails
  caught: lvs yes, own_nodes yes, bench yes; control passes: lvs yes, contacts yes, bench yes, own_nodes yes
```

## contacts_tist_k5: caught

VDD 30:250:10 mV.

```
contacts_tist_k5: every ndiffc of one node removed in swalt_tist_k5
  node: n diffusion on Z beside A/X at (3.327, 0.815) um
  drawn: ndiffc [649, 85, 683, 119]
  drawn: ndiffc [649, 153, 683, 187]
  damaged: LVS Netlists do not match.; contact count DISAGREES: contacts swalt_tist_k5 Z "n diffusion": layout 4, report 6  DISAGREE
    bench: onset none mV; 30-60 amplifier, 70-250 noswitch
  clean: LVS Circuits match uniquely.; contact count agrees
    bench: onset 60 mV; 30-50 amplifier, 60 hysteresis 39.9, 70-250 stuck
  acceptance, clean extracted onsets: PASS
  acceptance with the damaged cell: FAIL: swalt_tist_k5: no onset of hysteresis in the sweep
  acceptance catches it: yes, it fails
  caught: lvs yes, contacts yes; control passes: lvs yes, contacts yes, bench yes
```
