# TIA input clamp

Each TIA input has an active clamp: an nmos shunt from the input to vssa (XMcp, XMcn) whose gate
is driven by a pmos detector (XMdp, XMdn) that conducts from the input into a 1.25 kOhm gate
resistor (XRcp, XRcn). The detector's gate sits on clampref, the gate of a diode-connected pmos
unit (XMb). One pbias unit (XMq) feeds 25 uA through XMb and 14 kOhm (XRq) to vssa, so XMb's
source, clamptop, sits one pmos gate voltage above 0.35 V. The detector
is 24 units of XMb, so with the input at clamptop, about 0.25 V above the input's rest at tt, it
carries about 600 uA and lifts the shunt's gate past threshold. The reference is shared by both inputs
and decoupled by 600 fF (XCq), because the detectors' gate charge otherwise lifted clampref by about
50 mV during a 20 mA pulse.

The overload bench on release 0.3's extracted core at tt (`signoff sim signoff/essrx.toml overload
--corner tt`, 2026-12-21) shows what the clamp is for. A 20 mA, 300 ps pulse lifted inp to 2.15 V
and a 5 mA, 3 ns pulse to 2.10 V. The 20 mA mark lasted 9.6 ns and ended 0.1 ns before the small
pulse's window opened, whose leading edge came 60 ps late. At this corner and peak no ghost mark
appeared, because the long mark covered the core's recovery.

In the layout the shunts sit at both ends of the input pair's row, the detectors at both ends of
the pmos switch row and the gate resistors at both ends of the resistor row, each mirrored about
the cell's axis, with the shared reference in the middle of its rows. The drawn core is DRC clean,
matches its schematic and gives 382.6 MHz in ac_tia (`signoff run signoff/tia.toml`, 2026-12-21).

## Why active

A 20 mA, 300 ps pulse carries 6.4 pC while the input node holds about 0.5 pC over 0.5 V, so the
clamp carries nearly the whole peak. A passive device whose current grows with the diode law
from a few uA at rest to 19 mA within 0.5 V needs roughly 150 to 250 fF and adds 8 to 10% of noise,
and a pmos with a fixed gate needs several hundred um of width. The active clamp drives the
shunt's gate with the full input swing, so an 80 um shunt carries the peak. Its costs are a
detector leakage at rest and the detector's delay, which sets the first overshoot.

The first trial drove the shunt gate from the TIA's own output (a pmos from outp to the gate,
with its gate on outn). The core then sits inside the clamp's loop. Its gate rose too late, the
input reached 2.15 V, and the clamp then held the input near 0 V until the other input's clamp
fired, so the two clamps chattered (`signoff sim benches/jigs/tia_jigs.toml tia_clamp --corner tt
--schematic`, 2026-12-21). The detector on the input itself keeps the loop local.

## Sizing

The clamp jig (`signoff sim benches/jigs/tia_jigs.toml tia_clamp --corner CORNER --schematic`)
applies one large pulse per range and prints the highest and lowest input,
the shunt gate at rest and at its highest, clamptop and clampref. The onset, the detector width
and the gate resistor trade the first overshoot against the detector's leakage at rest and the
charge that the clamp removes after the pulse. The overshoot falls with a lower onset or a wider
detector. The leakage, which adds shot noise, rises with both. A larger gate resistor or a wider
detector holds the shunt on longer after the pulse, and the input then falls below inn, which
kicks the output negative and makes the low comparator mark the core's ringing on recovery. The
runs on the extracted core at tt (`signoff sim benches/jigs/core_jigs.toml overload_nodes --corner
tt`, 2026-12-21, which saves the core's nodes around the overload bench's fast pulses) gave:

| Detector | Gate resistor | clamptop (V) | Highest input (V) | Output kick (mV) | Extra marks |
|---|---|---|---|---|---|
| 32 um | 2.5 kOhm | 0.968 | 1.271 | -118 | 2 |
| 48 um | 2.5 kOhm | 0.968 | 1.205 | -261 | 2 |
| 48 um | 1.25 kOhm | 0.968 | 1.224 | -71 | 2 |
| 48 um | 1.25 kOhm | 0.945 | 1.197 | -69 | 0 |

The last row was kept. A detector of 0.2 um length, to cut the drain-induced leakage at rest, put
clamptop 35 mV higher and the input at 1.27 V on the schematic, so it was not kept.

## Cost at rest

The shunt adds 43.5 fF at its drain (29.7 fF gate overlap and 13.8 fF junction) and the
detector 28.8 fF at its source (20.4 fF and 8.4 fF), so each input carries 72 fF more before
wiring (device capacitances at the operating point, tia_clamp jig at tt on the schematic).

At rest the detector leaks about 6 uA per input at tt (7.8 mV on the gate resistor, same jig),
and its shot noise is most of the added noise. That current returns through the shunt resistors,
so the inputs rest at 0.698 V at tt, 22 mV below release 0.3's 0.720 V, while the output common
mode stays where the common-mode loop puts it.

The leakage grows at 105 C. At ss with bcs passives and 105 C the shunt gate rests at 16.4 mV,
about 14 uA per input, and the inputs rest 68 mV below the outputs (0.714 against 0.782 V), which
takes the input tail to 0.224 V (tia_clamp jig at ss_hot_bcs on the schematic). At that crossing
the outer loop's DC gain fell from 26.2 to 16.9 dB, and the transimpedances from 23.52 to
21.88 kOhm (fast) and from 68.63 to 61.70 kOhm (slow), against the specification's 20 and
60 kOhm (`signoff sim signoff/crossings.toml` of ac_fast, ac_slow and stability at the crossed
corners, extracted core, 2026-12-21, against the crossings record of release 0.3). Less leakage
needs a higher clamptop or a narrower detector. A higher clamptop (the first row of the table
above) and a 24 um detector with 2.5 kOhm (1.287 V and 2 extra marks at tt) each raised the
highest input and brought the ghost mark back at tt, so the slow crossing is the clamp's tightest
margin.

| Figure (extracted core) | Release 0.3 | With the clamp |
|---|---|---|
| noise_fast.in_rms_na, tt | 104 | 112.97 |
| ac_fast.bw_mhz, ss_hot | 309 | 298.41 |
| stability.pm_min_deg, ss_cold | 53.47 | 55.36 |

After a 20 mA pulse the shunt gate is within 20 mV of its rest value 2 ns after the peak and within
2.1 mV of it 10 ns after, far below the shunt's threshold, so the clamp stays off while the input
common mode relaxes (overload_nodes at ff_cold and ss_cold, same date).

## Range changes with the clamp

With the clamp in the core, the function bench at tt gives 4 extra marks after the range changes,
with branch A swinging -103.4 mV after the change to the slow range and +84.4 mV after the change
back (`signoff sim signoff/essrx.toml function --corner tt`, extracted core of the clamp as first
drawn, 2026-12-21). The redrawn core without the clamp gave no extra mark and swings of -17.9 and
+10.9 mV (note "Range change fired both comparators"). The core with 14 fF lead capacitors gives
the same 4 extra marks and -103.0 and +82.1 mV. A clamp onset raised by lengthening XRq from
55 to 80 um, which cuts the detectors' current at rest, also gave 4 extra marks and -111.8 and
+80.0 mV (same command and date, on a scratch copy of the core), so that current is not the
cause. The cause has not been traced.

## A detector with its gate on the input

The detector's current at rest can be removed only by a detector whose input terminal is a gate.
Such a clamp was sized in the clamp jig on the schematic and drawn. It was not kept, because no
version reached the present clamp's first overshoot, and the drawn one missed the input limit.

Its final form had, per input, an nmos pair (24 um, 0.13 um) comparing the input with a reference
at about 0.12 V above the input's rest, with a 300 uA tail of nbias units and 600 fF on the tail
so that the pair could draw several mA while the input rose. The pair's drain (the sense node)
sat on a 3 kOhm load from a replica of the input's rest, and it drove the gate of a 48 um pmos
detector whose source is the input, as in the present clamp. At rest the detector's gate sat
0.13 to 0.25 V below the input, which kept the detector below its threshold, and the pair pulled that gate down
by about 0.4 V once the input rose. Each step of the search is listed below (tia_clamp jig,
2026-12-21, schematic; highest input of the 20 mA fast pulse).

| Attempt | tt (V) | ss_hot (V) | Current at rest per input, ss_hot |
|---|---|---|---|
| Pair with a resistor load, 32 um pmos driver from vdda onto the shunt gate, 100 uA tail | 2.16 | | |
| Same with a 200 uA tail and 340 fF on the tail | 2.11 | 1.94 | |
| pmos mirror load with the driver at three times the diode, 300 uA tail | 1.87 | 1.92 | shunt gate at 0.10 V |
| Detector on the input, its gate on the mirror's diode | 1.42 | 1.35 | |
| Sense node loaded by 3 kOhm from a replica of the input's rest | 1.37 | 1.33 | 46 nA |
| Pair threshold at 0.16 V above rest, replica 0.1 V lower | 1.26 | 1.28 | 88 nA |
| Pair threshold at 0.12 V above rest | 1.21 | 1.24 | 0.38 uA |
| Same with 2 kOhm loads | 1.22 | 1.25 | 0.29 uA |

The shunt's own off current was 2.4 nA at tt and 8.4 nA at ss_hot, so the detector set the
current at rest in every row. The driver from vdda was too slow because the pair must first
pull the driver's gate down by a pmos threshold, which took 60 to 80 ps while the input rose
at up to 7 V/ns. A detector whose source is the input starts from a gate only a little above
the input and needs less swing, which brought the input at tt from 1.87 to 1.42 V. The overshoot
then fell only with the pair's threshold. A lower threshold also lowers the sense node at rest,
so moving it from 0.16 to 0.12 V above rest raised the current at ss_hot from 88 nA to 0.38 uA.

The version with its threshold at 0.12 V above rest (0.38 uA at ss_hot) was drawn, and its core
passed DRC, LVS, ac_tia and the fault (`signoff run signoff/tia.toml`, 2026-12-21). On the
extracted core the overload bench gave 1.246 V and 2 extra marks at tt, 1.280 V at ss_hot and
1.259 V with 4 extra marks at ss_cold (`signoff sim signoff/essrx.toml overload --corner
CORNER`, 2026-12-21). Extraction added 35 to 39 mV to every overshoot. The extra marks at tt
were not traced. Its threshold also sits within about twice the 60 mV common-mode lift of the
largest specified pulse (design review, DR-11), so the present clamp was kept.
A gate-input detector needs a faster path than one pair and one pmos (for example a pair biased
so that its output already sits at the detector's threshold) before it can replace the present one.

## Overload figures

The overload bench on the extracted core (`signoff sim signoff/essrx.toml overload --corner
CORNER`, 2026-12-21) gives the figures below. The first set is the core as the clamp was first
drawn. The second has the fast set's lead capacitors raised to about 14 fF, which removed the
ghost mark at ss_cold (note "Ghost mark after 20 mA at ss_cold").

| Corner | Highest input, fast (V) | Highest input, slow (V) | Extra marks | Recovery shift, fast (ps) | Recovery shift, slow (ps) |
|---|---|---|---|---|---|
| tt, first | 1.198 | 0.986 | 0 | -6.4 | -10.0 |
| ss_hot, first | 1.229 | 0.989 | 0 | -7.8 | -5.3 |
| ss_cold, first | 1.182 | 0.966 | 2 | -7.8 | 5.4 |
| ff_cold, first | 1.148 | 0.957 | 0 | -7.2 | -15.3 |
| tt, 14 fF | 1.198 | 0.986 | 0 | -7.5 | -16.0 |
| ss_hot, 14 fF | 1.229 | 0.989 | 0 | -10.0 | -9.8 |
| ss_cold, 14 fF | 1.182 | 0.966 | 0 | -9.0 | -2.7 |
| ff_cold, 14 fF | 1.149 | 0.957 | 0 | -8.2 | -21.1 |

On the schematic, the largest fast-range peak that keeps both inputs within 0 to 1.25 V
is 28 mA at tt, 20 mA at ss_hot and 40 mA at ff_cold, and the slow range stays within it up to the
sweep's largest peak of 20 mA at all three corners (`make recovery`, results page "Recovery after
20 mA and the input clamp's reach").
