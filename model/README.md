# essrx channel model

model/essrx.va is a continuous-time Verilog-A model of the channel for OpenVAF, with one module per block. model/essrx_model.sp wires the blocks into the subcircuit essrx_model, with branch A to the low comparator and branch B to the high one, as in cells/essrx.sp. The model holds no offsets other than the comparator's own and makes no noise.

## Equations

| Module | Equations |
|---|---|
| essrx_tia | The input current is i = V(inp, inn) / rin. The state y follows zt i = y + y' / (w0 q) + y'' / w0^2, and the outputs are vcm +- vlimit tanh(y / vlimit) / 2. The range pin selects the fast or the slow set of zt, w0, q and vlimit. |
| essrx_postamp | Two RC sections give x1 + x1' / w1 = gain V(inp, inn) and x2 + x2' / w2 = x1. Each output is driven through rload from vcm +- x2 / 2. |
| essrx_dac | With U the unsigned code of d6 to d0, lsb (U + (1 - busy) / 2) is sunk from outp and lsb (127 - U + busy / 2) from outn, so one code step moves the branch by 2 lsb rload. |
| essrx_comparator | The state s follows s + s' / wp = (vddd / 2) tanh(gain (V(inp, inn) - voffset) / (vddd / 2)), and out = vddd / 2 + s. |

Digital pins are read as smooth levels, 0.5 (1 + tanh((v - vdd / 2) / 20 mV)). The model uses no cross, timer, transition, idtmod or absdelay, which OpenVAF compiles but does not simulate correctly.

## Parameters

The model bench (`python3 -m measure.model`, the bench named model in signoff/essrx.toml) fits every parameter at the corner of its run, from block decks in benches/model that it simulates through signoff's header and netlist, so the TIA core is the extracted one.

| Parameter | Block simulation | Fit |
|---|---|---|
| zt, f0, q of each range | TIA with the harness's input network, loaded by the post-amplifier, AC in each range | zt is the response at 1 MHz, f0 and q a least-squares fit of the complex response down to 20% of zt |
| vlimit of each range, vcm | The same deck, DC sweep of the input current to +-200 uA and the fast range's operating point | tanh fit of the differential output |
| gain, f1, f2 | Post-amplifier driven at the TIA's output common mode, loaded by its DACs and comparators | gain at 1 MHz, two poles fitted down to 30% of it |
| rload, lsb, vcm | The same deck, output resistance of branch A and its level at DAC codes 0 and 127 | rload is the resistance of one side, lsb the step over 2 rload |
| gain, voffset, fpole | Low comparator at the branch common mode into its TDC buffer, DC sweep of +-5 mV and AC of its preamplifier | tanh fit of the output, one pole fitted down to 50% |
| branch noise (record only) | The noise_fast deck of the channel, with every node voltage of an operating point found first by the configuration's solver as a nodeset | rms of the .noise output density at branch A from 10 kHz to 1 GHz; the model makes no noise, and the record draws its comparator noise from this figure (note "No operating point for the noise run at ss_cold") |

The bench then compiles model/essrx.va with openvaf, simulates the model and the transistor channel (benches/ac_fast.sp and benches/ac_slow.sp) at the same corner, and prints each range's transimpedance at 10 MHz and zt_error_pct, the larger of the two relative errors. It writes the fitted parameters to model_parameters.json in its run folder.

To run it at one corner, use `signoff sim signoff/essrx.toml model --corner tt --out build/model/tt`.

## Calibration record

`make model-record` runs the model bench at each locked corner, then `python3 -m measure.model record`, which writes doc/results/model_record.md. The record is a model estimate. At each corner, one ngspice transient runs every search of the record through rtl/calibration.sv in Icarus (d_cosim) around the compiled model, one search per slot of 945 clock cycles, with each corner in its own process. The same searches are also stepped in Python, as the algorithm of the calibration logic around the model's static transfer, and the record lists every code on which the two differ (note "CPU time of the searches through Icarus around the model").
