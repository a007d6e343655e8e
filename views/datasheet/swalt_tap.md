# swalt_tap

Well tie to VPWR, substrate tie to VGND; no devices. Function: no logic.

| size | pins | input capacitance (tt_025C_1v80) |
|---|---|---|
| 1 site: 0.46 µm x 4.08 µm = 1.8768 µm² | power VGND, VPWR | - |

No logic: dont_use and dont_touch at the Liberty corners tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_0v40, ss_025C_0v40, tt_025C_0v20, tt_025C_0v06.
