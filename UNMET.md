| figure | target | measured | issue |
|---|---|---|---|
| Mismatch fraction (`make mismatch`) | >= 95 % of swalt_tist_k5 samples with hysteresis at <= 60 mV (tt_mm, 200 samples) | schematic: 37 % at 55 mV (95 % interval 30..44 %), 32 % at 60 mV (26..39 %); RC-extracted (`make mismatch NETLIST=extracted`): 36.5 % at 55 mV (29.8..43.6 %), 21.5 % at 60 mV (16.0..27.8 %); the unit devices' sigma(VM) is 9 mV at 60 mV. Same cell with every device x16 (`make mismatch MM_SCALE=16`): 92 % at 56 mV (87..95 %); x64: 100 % at 52 and 56 mV (98..100 %). The aim needs 16-64x the unit's gate area, beyond the template's diffusion rows (the kit's PMOS balances the NMOS only near L = 0.22 um, so longer L is no way out) | not filed |
| Hysteresis DC bench, every VDD | DC bench and ramp give the same window at every swept VDD of every cell and corner (today only the onsets are compared, within 2 mV) | RC-extracted swalt_tist_k1o5 at ff, 155 mV: DC up threshold 85.5 mV, window 11.0 mV; the ramp 113.4 mV, 38.8 mV; the DC neighbours 35.2 mV (150 mV) and 42.7 mV (160 mV): a solver jump of the up sweep the bench's re-sweep rule did not catch (the datasheet's plot shows it as measured) | not filed |
| Internal energy at 60 mV, bench agreement | every Liberty figure within 3 % of the independent bench (`make -C characterisation libcheck`) | `libcheck swalt_tt_025C_0v06: fall_power swalt_inv_1 A->Y [0][0]`: -3.40 aJ in the file, -3.29 aJ by the bench (3.5 %); `libcheck swalt_tt_025C_0v06: fall_power swalt_tist_k1o5 A->X [0][4]`: -21.0 aJ in the file, -19.8 aJ by the bench (6.1 %), -19.9 aJ by the characteriser's own deck at a 5 times finer step (tist_k1o5 is timed at 60 mV since its reduced swing is stated, 12..87 % of VDD: record charcell/tt_025C_0v06.swalt_tist_k1o5); every other figure of the seven files within 3 %. At 60 mV the inverter's static supply energy over the 6 s edge window (2.1 pJ) is 6e5 times this edge's internal energy, and either bench moves it by about 0.1 aJ with its time step (the characteriser's at a 5 times finer step: -3.16 aJ). Needs a measurement of the edge energy that does not subtract the window's static energy | not filed |
| Relaxation oscillator's lowest VDD | `swalt_relosc` oscillates on its extracted netlist from 1.8 V to <= 70 mV at tt, ss and ff, and to <= 62 mV at tt, with no stuck band | `make oscillators` (records osc/swalt_relosc_tt, _ss, _ff; swing bound 0.5 of VDD): every 0.1 V grid point oscillates (no stuck band), down to 70 mV at tt (swing 0.65 of VDD; 65 mV oscillates at 0.36, 62 mV does not), 80 mV at ss (0.70; 70 mV does not) and at ff (0.80; 70 mV does not). Below ~80 mV the gated TI-ST has no hysteresis left (0.35 mV wide at 80 mV, none at 70 mV on the schematic at tt) and the loop runs as a three-stage ring. Sizings tried on the schematic (a session's scratch runs, not a make target): the feedback stack XMN3/XMN4/XMP3/XMP4 at m=2, 3, 5; inverter 1 at m=2, 3; XMN3/XMP3 m=2; the NAND's NMOS pair m=3; the current source m=2 or stacked; caps halved; the logic at L=0.5 um; the ungated TI-ST (stuck at 1.8 V, as the paper's own oscillator stopped above 180 mV): none reaches 70 mV at ss; the one drawn (NAND NMOS m=2, XMN4/XMP4 m=4) gave tt 65, ss 80, ff 70 mV at any swing on the schematic | #19 |
| Core cell swalt_inv_2 | drawn, signed off, LEF, CDL, Liberty, Verilog | not drawn | not filed |
| Core cell swalt_inv_4 | drawn, signed off, LEF, CDL, Liberty, Verilog | not drawn | not filed |
| Core cell swalt_tgsel | transmission-gate select: drawn, signed off, all views; connects a DUT's input and output to the probe lines | not drawn | not filed |
| Core cell swalt_nand3_1 | drawn, signed off, all views | not drawn | not filed |
| Core cell swalt_tiehi | tie high: drawn, signed off, all views, stated DC test | not drawn | not filed |
| Core cell swalt_tielo | tie low: drawn, signed off, all views, stated DC test | not drawn | not filed |
| Core cell swalt_fill_1 | fill, 1 site: drawn, DRC clean in rows and the abutment array, LEF | not drawn | not filed |
| Core cell swalt_fill_2 | fill, 2 sites: drawn, DRC clean in rows and the abutment array, LEF | not drawn | not filed |
| Core cell swalt_fill_4 | fill, 4 sites: drawn, DRC clean in rows and the abutment array, LEF | not drawn | not filed |
| Core cell swalt_decap | decap: drawn, signed off, LEF, stated capacitance | not drawn | not filed |
| Block with every row cell | OpenROAD places and routes a block that uses every row cell; merged GDS passes DRC and LVS | swalt_inv_1 and swalt_tap only | not filed |
| Addressable array: decoder and select | a decoder selects one DUT; transmission gates join its input and output to shared probe lines | none | not filed |
| Addressable array: address sweep | Icarus sweep of every address passes | none | not filed |
| Addressable array: isolation | ngspice shows the unselected DUTs isolated from the probe lines | none | not filed |
| Next release: Schmitt delay chains | delay chains of Schmitt gates, characterised | none | not filed |
| Next release: Schmitt NAND2/NOR2 | Schmitt NAND2 and NOR2 cells, drawn and characterised | none | not filed |
| Next release: hvt variants | pfet_01v8_hvt variants of the Schmitt cells and the inverter | none | not filed |
| Next release: flip-flop and select shift register | our own flip-flop (sequential Liberty arcs) and a select shift register built from it | none | not filed |
| Next release: -40 to 125 C sweep | a make target sweeping every cell's figures from -40 to 125 C | none | not filed |
| ../shared/TOOL-FACTS.md, two lines not as measured | the shared tool facts state what this Magic does | "Extracted capacitances can change in the 5th digit with the folder Magic runs in": measured, they change from run to run in one folder (the `.ext`'s `cap` lines come in an order hashed on memory addresses: 8 runs in one folder gave both values of the kit buf_2's C1; with address randomisation off, one folder repeats and path lengths differ); sorting the `cap` lines makes every run and folder byte-identical (signoff/pex.py). "`extresist all` ... then `ext2spice extresist on`": `extract do resistance` already runs extresist, and a separate `extresist` does nothing in batch until a box is set (`box values 0 0 0 0`). The file is shared and not ours to change | not filed |
| The shared tool facts, the second-supply lines incomplete as measured | the shared tool facts state what this ORFS and OpenROAD do | Seen building block/first5 (`make -C block first5-flow`): `FOOTPRINT_TCL` turns off ORFS's pin placement (io_placement.tcl skips it), so the domain is made in PRE/POST_FLOORPLAN hooks instead; global placement reads the domain's group, not the region (`dbRegion addInst` alone left `Region DUT: 0 instances`); the rows must be made again with `make_rows -gap` once the domain exists, else pdngen stops (PDN-0179) or gives every row to one grid; region-scoped `add_global_connection` reaches only the region's members, not the taps and fillers placed there, and a catch-all rule never moves a pin once connected; met4 straps of the same pitch and offset in both grids end 0.255 um apart VPWR to VDD_DUT (under met4's 0.3 um spacing), and each grid's VGND straps stop at its domain's edge, so VGND is two islands unless joined (PSM-0069); ORFS's GDS merge writes a DEF region on layer 14/0, which the kit does not have, unless the KLayout tech file turns `produce-regions` off. The file is shared and not ours to change | not filed |
