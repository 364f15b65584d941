# essrx

essrx is a fully differential receiver channel for pulsed time-of-flight lidar on IHP SG13G2, built from sg13_lv devices at 1.2 V. An avalanche photodiode current pulse enters a nested-feedback transimpedance amplifier (a Cherry-Hooper core with active gmf feedback and common-mode feedback), passes a two-stage post-amplifier, and is timed by two continuous-time comparators. Each comparator has its own 7-bit current-steering DAC at the post-amplifier output, which places its threshold in 1.5 mV steps. A successive-approximation search in the calibration logic nulls each comparator's offset. The rising edge of a comparator output is the leading-edge timing mark and the falling edge the trailing-edge mark.

```
            range                       thr_lo[6:0] thr_hi[6:0]  clk rst_n calibrate
              |                                  |                   |
 APD ->inp +--v---------+   +-----------+   +----v-------------------v---+
           |    TIA     |   | post-amp  |   |  calibration logic (SV)    |
 dummy->inn| CH core+gmf|==>| stage 1   |   |  search x2, votes, adder   |
           | CMFB, Rf x2|   | branch A  |=+ +--+---------------------+---+
           +------------+   | branch B  |=|=+  | dac_lo[6:0]         | dac_hi[6:0]
                 ^          +-----------+ | |  v                     v
                 |                 ^      | | DAC lo -> branch A     DAC hi -> branch B
            +----+----+            |      | |
 vref  ---->|  bias   |------------+      +-|-> comparator lo -> mark_lo -> TDC buffer
            +---------+  tails, DAC refs    +-> comparator hi -> mark_hi -> TDC buffer
```

One range pin selects the fast range (300 ps pulses, 6 kOhm shunt resistors per side) or the slow range (3 ns pulses, 18 kOhm per side).

## Results

RESULTS_TABLE

## Using the project

You need the tools of the chip machine image: ngspice 45 with d_cosim and Icarus, Icarus Verilog 13, Yosys, the ihp-sg13g2 kit under $PDK_ROOT, and the sign-off command `signoff`. Python packages are listed in requirements.txt.

| Command | What it does |
|---|---|
| `make typical` | Builds the logic for d_cosim and runs every bench at the typical corner, printing its figures. |
| `make check` | The test command: pytest on the measurement code and the logic, then `signoff run` on each configuration in signoff/, with the wall time of each run, then the pending list. |
| `.ci/run` | Installs what CI needs and calls `make check`. |

`signoff` is the project's sign-off tool and the project needs it. It runs the benches at the four locked corners (tt, ss_hot, ss_cold, ff_cold), with fixed-seed mismatch where a row asks for it, and holds every figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row not yet met with its best figure and every part of the specification not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit per block (bias, tia, postamp, dac, comparator) and the top level essrx.sp, which only wires them |
| rtl/ | The calibration logic in SystemVerilog |
| benches/ | The ngspice benches, the harness (supplies, APD source, TDC buffers), the logic fixture and the held-code fixture |
| measure/ | Python measurement code that the benches call after each run |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the Icarus bench of the logic and the planted faults |
| doc/ | The design review table and the notes on each design failure |
