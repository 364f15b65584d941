# essrx channel model

model/essrx.va is a continuous-time Verilog-A model of the channel for OpenVAF, with one module per block. model/essrx_model.sp wires the blocks into the subcircuit essrx_model, with branch A to the low comparator and branch B to the high one, as in cells/essrx.sp. The model holds no offsets other than the comparator's own and makes no noise.

## Equations

| Module | Equations |
|---|---|
| essrx_tia | The input current is i = V(inp, inn) / rin. The state y follows zt i = y + y' / (w0 q) + y'' / w0^2 and passes a delay d of tau, and the outputs are vcm +- vlimit tanh(d / vlimit) / 2. The range pin selects the fast or the slow set of zt, w0, q, tau and vlimit. |
| essrx_postamp | Two RC sections give x1 + x1' / w1 = gain V(inp, inn) and x2 + x2' / w2 = x1, and x2 passes a delay d of tau. Each output is driven through rload from vcm +- d / 2. |
| essrx_dac | With U the unsigned code of d6 to d0, lsb (U + (1 - busy) / 2) is sunk from outp and lsb (127 - U + busy / 2) from outn, so one code step moves the branch by 2 lsb rload. |
| essrx_comparator | The state s follows s + s' / wp = (vddd / 2) tanh((V(inp, inn) - voffset) / linear). The decision d = (vddd / 2) tanh(s gain linear / (vddd / 2)^2) has the whole DC gain about the trip point, passes three equal poles of time constant tchain, and out = vddd / 2 plus the last of them. |

Each delay is the second-order Pade all-pass 1 - s tau / (1 + s tau / 2 + (s tau)^2 / 12), built from two states. The comparator's stage follows its input over linear = 0.1 V, so a ramp through the trip point reaches the decision later the slower it is, as the transistors' second stage does. Its three poles stand for the delay of its later stages and of the TDC buffer, so its output is the buffered mark.

Digital pins are read as smooth levels, 0.5 (1 + tanh((v - vdd / 2) / 20 mV)). The model uses no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles but does not simulate correctly.

## Parameters

The model bench (`python3 -m measure.model`, the bench named model in signoff/essrx.toml) fits every parameter at the corner of its run, from block decks in benches/model that it simulates through signoff's header and netlist, so the TIA core is the extracted one.

| Parameter | Block simulation | Fit |
|---|---|---|
| zt, f0, q, tau of each range | TIA with the harness's input network, loaded by the post-amplifier, AC in each range | zt is the response at 1 MHz, f0, q and tau a least-squares fit of the complex response down to 20% of zt |
| vlimit of each range, vcm | The same deck, DC sweep of the input current to +-200 uA (fast) and +-100 uA (slow) in 10 steps each way, and the fast range's operating point | tanh fit of the differential output |
| gain, f1, f2, tau | Post-amplifier driven at the TIA's output common mode, loaded by its DACs and comparators | gain at 1 MHz, two poles and the delay fitted down to 30% of it |
| rload, lsb, vcm | The same deck, output resistance of branch A and its level at DAC codes 0 and 127 | rload is the resistance of one side, lsb the step over 2 rload |
| gain, voffset | Low comparator at the branch common mode into its TDC buffer, DC sweep of +-5 mV in 0.04 mV steps | tanh fit of the output |
| fpole, tchain | The same deck, ramps of 0.25 and 0.5 mV/ps through the trip point, about the slopes that the 20 and 250 uA pulses give at branch A at tt | the stage's pole that gives the fall of the delay from the slower ramp to the faster, and the time constant that gives its level, with the model comparator stepped in Python on the same ramps against the TDC buffer's output at half of vddd; the preamplifier's AC pole is printed beside them |
| branch noise (record only) | The noise_fast deck of the channel, with every node voltage of an operating point found first by the configuration's solver as a nodeset | rms of the .noise output density at branch A from 10 kHz to 1 GHz; the bench runs it only with MODEL_NOISE=1 in its environment, as `make model-record` sets it (note "No operating point for the noise run at ss_cold") |

Each fit takes its gain at its first frequency, so the midband transimpedance of the model agrees with the transistors by construction. The bandwidth and the delay are not pinned by any fit, and the bench compares them too.

## Figures

The bench compiles model/essrx.va with openvaf, simulates the model and the transistor channel at the same corner, and prints:

| Figure | What it compares |
|---|---|
| zt_fast_error_pct, zt_slow_error_pct, zt_error_pct | transimpedance at 10 MHz of each range (benches/ac_fast.sp and benches/ac_slow.sp), and the larger relative error |
| bw_fast_error_pct, bw_slow_error_pct | magnitude of the relative error of the -3 dB bandwidth at branch A, against 10 MHz (fast) and 1 MHz (slow) as the AC benches take it; the signed error, both bandwidths and both peakings are printed beside it |
| delay_error_ps | larger magnitude of the model's leading-edge delay less the transistors', for 20 and 250 uA pulses of 300 ps FWHM in the fast range at threshold code 27 and calibration code 0; each delay and each signed difference are printed beside it |

The transistor delays come from benches/model/delay.sp, one transient with the 20 uA pulse peaking at 1 ns and the 250 uA pulse at 5.5 ns, each edge measured at the TDC buffer's output at half of vddd from the pulse's peak, as the walk bench does. The model delays come from benches/model/model_delay.sp with the same pulses. The bench writes the fitted parameters to model_parameters.json in its run folder.

To run it at one corner, use `signoff sim signoff/essrx.toml model --corner tt --out build/model/tt`.

## Calibration record

`make model-record` runs the model bench with MODEL_NOISE=1 at each locked corner, then `python3 -m measure.model_record`, which writes doc/results/model_record.md. The record is a model estimate. The low comparator is judged at threshold code 27 and the high one at code 40, with the DAC step of the DAC step jig at each corner in place of the fitted one, and the comparator's stage takes the preamplifier's pole in place of the slower one fitted for the delay, so that it settles within the half cycle for which each noise sample is held. At each corner, one ngspice transient runs the first searches of the record through rtl/calibration.sv in Icarus (d_cosim) around the compiled model, one search per slot of 400 clock cycles, with each corner in its own process. Every search is also stepped in Python, as the algorithm of the calibration logic around the model's static transfer, and the record lists every code on which the two differ (note "CPU time of the searches through Icarus around the model").
