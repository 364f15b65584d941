# Drawn TIA core

The TIA core is drawn by layout/tia.py, a klayout.db script that places the kit's PCells (nmos, pmos, rppd, cmim) and writes straight metal between them. Run `make layout` to write build/gds/tia.gds, which is never committed, and `make layout-png` to render doc/tia_layout.png from it. The script reads the name, nets, w, l and ng of every device from cells/tia.sp when it runs, and takes the position of each finger, gate and terminal from the PCell it has just made, so a resized schematic is drawn again with no edit to the script. It stops with an error on a finger under 0.3 um or off the 10 nm grid, on a finger too short for its two straps, and on a pair whose halves differ in size.

![TIA core](../tia_layout.png)

## Floorplan

The devices stand in six rows, each centred on the vertical axis of the cell and closed by its own tap ring. Each row is followed by a band of horizontal Metal4 tracks, one for each net of that row.

| Row (bottom up) | Contents |
|---|---|
| 1 | Input pair as a common-centroid ABBA array of two-finger units with a dummy unit at each end, between the two halves of its tail |
| 2 | Range inverter NMOS, NMOS shunt switches, stage-two tail halves, gmf tail halves, interdigitated gmf pair and interdigitated stage-two pair |
| 3 | PMOS shunt switches and the range inverter PMOS, in one NWell |
| 4 | Every rppd: slow, fast, stage-one, stage-two and sense resistors mirrored about the axis, with the reference resistor on it |
| 5 | Stage-one PMOS loads, common-mode current sources, the replica PMOS and the interdigitated CMFB mirror, in one NWell |
| 6 | CMFB capacitor, interdigitated CMFB pair, its tail and the replica NMOS |

The fast and slow shunt sets and their switches are placed as mirror pairs about the axis. The rows follow the signal, so the input nets span rows 1 to 3 and the shunt nets rows 2 to 4.

## Wiring

Every MOS unit has a Metal2 source strap and drain strap across its fingers and a poly gate bar with a Metal1 strip over the finger ends. The source leaves in a lane left of the active, the gate in a lane right of it, and the drain above its last drain finger. Each terminal rises on a Metal3 connector to its net's track in the band above its row. A net used in more than one band has a vertical Metal5 trunk outside the rows, on the side where most of its connectors are. The capacitor's bottom plate leaves on Metal5 and its top plate on TopMetal1 at the full plate width.

Each ring ties the substrate (rows of NMOS and resistors) or the NWell (rows of PMOS) to its supply track. Every port of the tia subcircuit is labelled on its Metal4 track in the top cell. The loop-break pins (outp and fbp, firstp and gmfp, cmout and cmgate) are separate nets in the cell and are joined by the level above.

## Results

The figures below come from runs on 2026-12-20 of the layout at commit a4569ca.

| Figure | Value | Run |
|---|---|---|
| DRC errors in the kit's deck | 0 | `signoff run signoff/tia.toml` |
| LVS | netlists match uniquely | `signoff run signoff/tia.toml` |
| Cell size | 172.4 um x 242.6 um (41820 um2) | `signoff run signoff/tia.toml` |
| Wiring capacitance, every net | 1198 fF | `signoff run signoff/tia.toml --only pex,lvs` |

Capacitance per net, summed over every extracted capacitor on it, from `signoff extract signoff/tia.toml tia`:

| Net | inp | inn | firstp | firstn | outp | outn | fbp | fbn |
|---|---|---|---|---|---|---|---|---|
| fF | 80.7 | 75.0 | 122.6 | 111.5 | 85.6 | 94.7 | 15.7 | 16.9 |

Much of the load on firstp and firstn is the Metal1 of the wide stage-one PMOS loads and input pair, which the schematic does not hold.

Extracted core, fast range, from `signoff sim signoff/tia.toml ac_tia --corner tt,ss_hot,ss_cold,ff_cold -j 2` (TIA output, post-amplifier input as the load):

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Bandwidth (MHz) | 506.14 | 372.40 | 473.67 | 474.32 |
| Midband transimpedance (kOhm) | 5.77 | 6.35 | 6.43 | 5.11 |

Whole channel with the extracted core and every other block as schematic, from `signoff sim signoff/essrx.toml ac_fast --corner tt,ss_hot,ss_cold,ff_cold -j 2` with the tia cell's layout key set:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Bandwidth (MHz) | 389.04 | 301.55 | 378.96 | 363.34 |
| Midband transimpedance (kOhm) | 24.73 | 23.34 | 24.13 | 25.15 |

The same configuration gave a slow-range transimpedance of 74.05 kOhm at tt and 70.09 kOhm at ss_hot (ac_slow). The stability bench gave a lowest phase margin of 66.6 degrees at tt and 61.3 degrees at ff_cold, where the lowest is the bias loop's and the TIA loops keep 67.9 degrees or more. The other corners of ac_slow and stability were not run on the extracted core.
