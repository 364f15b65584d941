# Start-up from the zero state

Three loops in the channel bias themselves: the constant-gm reference of the bias block (nbias, pbias) and the replica loop of each DAC (von). Each also rests in a state with no current, which only its start-up device leaves: XMS3 of the bias block, driven by the kick node, pulls pbias down, and XMs1 of each DAC lifts von from the mirror node. The supply-ramp bench cannot show that these devices work, because its slow ramp starts from an operating point where the reference already conducts and it never reads von.

## The bench

benches/startup_zero.sp solves the operating point first and writes nbias, pbias, ndac and both von to startup_zero_op.txt. A transient of 2 us then starts from the zero state: nbias at 0 V, pbias at vdda, the kick node low, and in each DAC von at 0 V with the mirror node at vddd and the replica sinks at 0 V. A loop has started when each of its lines ends within 2% of its operating point. Its settling time is the last moment a line lies outside 1% of its final value. The bench prints each loop's flag and settling time, `started` (of 3) and, when all three started, `settle_us`. The row startup_zero asks for 3 at every locked corner, and the faults bias_kick_off and dac_start_off must fail it.

The zero state is held by `.ic` lines during the transient's operating point, and the transient releases it. ngspice's `uic` was tried first and does not hold it. It starts the kit's OSDI transistors from zero charge whatever a node's initial condition says, so pbias, set to 1.2 V, read 0.26 V at the first time point (1.25 fs) at tt and the reference ran with no kick. With the supply and reference nodes also given as initial conditions, a `uic` run did not reach 0.2 ns in 200 CPU seconds, and without them a run with a 10 ps print step did not reach 2 ns in 150 s (runs in a copy of the tt run folder, 2026-12-21).

## Results

`signoff sim signoff/essrx.toml startup_zero --corner tt,ss_hot,ss_cold,ff_cold` (2026-12-21, commit f0f641b, bias and DAC schematic, TIA extracted):

| Corner | Reference settles (us) | DAC replicas settle (us) | started |
|---|---|---|---|
| tt | 0.561 | 0.867 | 3 |
| ss_hot | 1.188 | 1.688 | 3 |
| ss_cold | 0.177 | not started | 1 |
| ff_cold | 0.224 | 0.410 | 3 |

The reference's settling includes ndac, which moves by about 1% when the DAC replicas start. One run takes about 20 to 40 s of wall time on the shared machine.

## The zero state is a second state

Each fault holds one start-up device off, and the faulted copies were run with the same command (`signoff sim` in a copy of the tree with the patch applied, 2026-12-21). With the kick device off, the reference stayed dead at every locked corner for the 2 us record, and with XMs1 off, both replicas did. The DACs started in the first case and the reference in the second, as in the clean run.

| Corner | bias_kick_off: nbias, pbias at 2 us (V) | dac_start_off: von at 2 us (V) | started (kick off, start off) |
|---|---|---|---|
| tt | 0.0004, 1.184 | 0.0037 | 2, 1 |
| ss_hot | 0.0010, 0.991 | 0.0046 | 2, 1 |
| ss_cold | 0.0006, 1.080 | 0.0021 | 0, 1 |
| ff_cold | 0.0014, 1.318 | 0.0041 | 2, 1 |

Note that pbias creeps down with the kick device off. The constant-gm core has a loop gain of about 4 in weak inversion (XMN2 is four units of XMN1), so leakage grows into a start. At ss_hot the reference leaves the zero state by itself: with the fault and a 40 us transient, nbias was 45 mV at 6 us and at its operating point by 8 us. The 2 us bench still catches the fault at every corner, but at 105 C the zero state holds for a few microseconds only.

## The DAC replicas at ss_cold

Symptom: at ss_cold both replica loops are far from their operating point after 2 us (von at 0.229 V of 0.926 V), so the row reads 1. A 20 us run of the same deck at ss_cold started them between 15 and 20 us.

Cause: XMs1 is diode-connected from the mirror node to von. The mirror node sits one PMOS threshold below vddd, so XMs1 can lift von only in weak inversion towards the threshold of XMr6, which at ss_cold is nearly as high. A device 27 times stronger (w=2u l=0.5u in place of w=0.3u l=2u) still left von at 0.318 V after 2 us (copy of the ss_cold run folder, 2026-12-21).

Fix: the replica now starts like the bias block. A weak PMOS (XMs1, w=0.5u l=20u, gate on vssd) pulls a kick node up, an NMOS on von (XMs2, w=1u l=0.5u) pulls it down once the loop runs, and an NMOS driven by the kick node (XMs3, w=1u l=0.5u) pulls the mirror node down, in place of the diode. It draws about 1 uA per DAC through the kick node while running. `signoff sim signoff/essrx.toml startup_zero --corner tt,ss_hot,ss_cold,ff_cold` (2026-12-21, commit e7506ea, TIA extracted) gave:

| Corner | Reference settles (us) | DACs settle (us) | started |
|---|---|---|---|
| tt | 0.170 | 0.042 | 3 |
| ss_hot | 0.116 | 0.385 | 3 |
| ss_cold | 0.189 | 0.339 | 3 |
| ff_cold | 0.142 | 0.152 | 3 |

The planted fault now holds XMs3 off. On a copy with the patch applied, the same command gave started = 1 at every locked corner, with both DACs dead and the reference started.

## Loop probe of the bias opamp

The bias opamp's output (amp) and the gates of its pass devices (gate) are pins of the bias block, joined in cells/essrx.sp and opened in essrx_open, where the harness places the probe Vprobe_bias. The stability bench drives it there. `signoff sim signoff/essrx.toml stability --corner tt` (2026-12-21, commit 28ee563) gave 41.456 dB of DC loop gain and 69.898 degrees for the bias loop, against 41.4558 dB and 69.8976 degrees in the CI run of commit 92aa9d1.
