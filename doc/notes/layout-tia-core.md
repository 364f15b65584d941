# Drawn TIA core

The TIA core is drawn by layout/tia.py, a klayout.db script that places the kit's PCells (nmos, pmos, rppd, cmim) and writes straight metal between them. Run `make layout` to write build/gds/tia.gds, which is never committed, and `make layout-png` to render doc/tia_layout.png from it. The script reads the name, nets, w, l and ng of every device from cells/tia.sp when it runs, and takes the position of each finger, gate and terminal from the PCell it has just made, so a resized schematic is drawn again with no edit to the script. It stops with an error on a finger under 0.3 um or off the 10 nm grid, on a finger too short for its two straps, and on a pair whose halves differ in size.

![TIA core](../tia_layout.png)

## Floorplan

The devices stand in six rows, each centred on the vertical axis of the cell and closed by its own tap ring. Each row is followed by a band of horizontal Metal4 tracks, one for each net of that row.

| Row (bottom up) | Contents |
|---|---|
| 1 | Input pair as a common-centroid ABBA array of two-finger units with a dummy unit at each end, between the two halves of its tail, and the input clamp's nmos shunts at both ends |
| 2 | NMOS shunt switches, stage-two tail halves, gmf tail halves, interdigitated gmf pair and interdigitated stage-two pair |
| 3 | PMOS shunt switches, the range inverter PMOS, the clamp reference's two PMOS and the clamp's pmos detectors at both ends, in one NWell |
| 4 | Every rppd: clamp gate, slow, fast, stage-one, stage-two and sense resistors mirrored about the axis, with the common-mode and clamp reference resistors on it |
| 5 | Stage-one PMOS loads, common-mode current sources, the replica PMOS and the interdigitated CMFB mirror, in one NWell |
| 6 | CMFB capacitor, interdigitated CMFB pair, its tail, the replica NMOS, the range inverter NMOS (away from every differential pair) and the clamp reference capacitor |

The fast and slow shunt sets and their switches are placed as mirror pairs about the axis. The rows follow the signal, so the input nets span rows 1 to 3 and the shunt nets rows 2 to 4.

## Wiring

Every MOS unit has a Metal2 source strap and drain strap across its fingers and a poly gate bar with a Metal1 strip over the finger ends. On the left half of a row the source leaves in a lane left of the active and the gate in a lane right of it, and each twin on the right half is drawn as the mirror image, so that a connector has the same neighbours on both sides of the axis (note "Range change fired both comparators", section "Range coupling with the input clamp drawn"). The drain leaves above its last drain finger. Each terminal rises on a Metal3 connector to its net's track in the band above its row. A net used in more than one band has a vertical Metal5 trunk outside the rows, on the side where most of its connectors are. The capacitor's bottom plate leaves on Metal5 and its top plate on TopMetal1 at the full plate width.

The signal nets (inputs, shunt nodes, first stage, gmf pins, outputs and feedback pins) are ordered by stage in each band and on each side of the trunks. Quiet nets (bias, tails, common-mode nets, and the supplies among the trunks) are placed first between two stages and then between two nets of one stage. The control nets (range, and rangeb, which the script finds as the output of the inverter on range) lie at the bottom of their bands under the band's supply track, which runs as far as they do. Each has a trunk on both sides of the cell, outside every other trunk, so its tracks cross the whole cell and every other trunk once (note "Range change fired both comparators"). Two signal tracks that still meet are 2 um apart instead of 0.8 um, and two signal trunks 6 um instead of 3 um. The lower end of every resistor leaves on a Metal2 jog into the gap beside the body, on the side away from the axis, before it rises, so no connector runs over a resistor body. A connector over the body couples the two ends and puts a capacitor across the shunt resistor.

Each ring ties the substrate (rows of NMOS and resistors) or the NWell (rows of PMOS) to its supply track. Every port of the tia subcircuit is labelled on its Metal4 track in the top cell. The loop-break pins (outp and fbp, firstp and gmfp, cmout and cmgate) are separate nets in the cell and are joined by the level above.

## Results

Every figure below is from the extracted core (capacitance only, parasitics "c") of the layout at commit a307127, which draws cells/tia.sp of release 0.2 (7 and 20.5 kOhm shunt sets, stage two 96 um with a 400 um tail, common-mode sources 240 um, gmf tail 2.5 um). The runs were made on 2026-12-21. Blocks other than the TIA core are simulated from their schematics, and the harness carries the kit's analog pad cell on both inputs.

| Figure | Value | Run |
|---|---|---|
| DRC errors in the kit's deck | 0 | `signoff run signoff/tia.toml` |
| LVS | netlists match | `signoff run signoff/tia.toml` |
| Planted input-pair finger fault | caught by lvs | `signoff run signoff/tia.toml` |
| Cell size | 184.0 um x 272.8 um (50175 um2 as signoff reports it) | `make layout`, `signoff run signoff/tia.toml` |
| Wiring capacitance, every net | 1300 fF | `signoff extract signoff/tia.toml tia` |

Capacitance per net, summed over every extracted capacitor on it, from `signoff extract signoff/tia.toml tia`:

| Net | inp | inn | firstp | firstn | outp | outn | fbp | fbn |
|---|---|---|---|---|---|---|---|---|
| fF | 73.2 | 73.0 | 138.0 | 128.4 | 104.3 | 113.0 | 12.8 | 13.2 |

Much of the load on firstp and firstn is the Metal1 of the wide stage-one PMOS loads and input pair, which the schematic does not hold. The largest couplings between signal nets are firstp to outn (10.2 fF), firstp to firstn (9.5 fF) and firstn to outp (7.3 fF). Across the fast shunt resistors, fastp to fbp holds 1.2 fF and fastn to fbn 1.7 fF.

TIA core alone, fast range, from `signoff run signoff/tia.toml` (TIA output, post-amplifier input as the load):

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Bandwidth (MHz) | 550.64 | 428.71 | 489.17 | 513.97 |
| Midband transimpedance (kOhm) | 6.82 | 7.53 | 7.59 | 6.02 |

Whole channel with the extracted core, from `signoff sim signoff/essrx.toml ac_fast --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/relayout/acf`:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Bandwidth (MHz) | 436.74 | 344.60 | 405.86 | 388.92 |
| Midband transimpedance (kOhm) | 32.04 | 29.64 | 31.64 | 33.53 |

Crossed corners, whole channel with the extracted core, from `signoff sim signoff/crossings.toml ac_fast ac_slow stability --corner ff_cold_wcs,ss_hot_bcs -j 2 --out build/relayout/x`:

| Figure | ff_cold_wcs | ss_hot_bcs |
|---|---|---|
| Fast range bandwidth (MHz) | 256.23 | 381.76 |
| Fast range midband transimpedance (kOhm) | 42.30 | 23.32 |
| Slow range midband transimpedance (kOhm) | 123.69 | 68.07 |
| Lowest phase margin (deg) | 62.28 (bias loop) | 60.98 (outer fast loop) |

The fast bandwidth at ff_cold_wcs meets the specification's 250 MHz by only 6.2 MHz. The schematic core gives 272.24 MHz there (`--schematic`, same day). How the wiring was changed to reach this figure is described in "First TIA floorplan cost a fifth of the bandwidth", section Release 0.2.
