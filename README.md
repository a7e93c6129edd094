# eggzero

eggzero is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 for industrial and automotive
sensor interfaces. The input is sampled on the bottom plates of a binary-weighted cap_cmim DAC by
sg13_hv switches, and one comparator makes the ten decisions of a conversion. The comparator is a
resistively loaded two-stage preamplifier with output offset storage ahead of a StrongARM latch. The
preamplifier is auto-zeroed in a clock phase of its own in every conversion, so the latch offset reaches
the input divided by the preamplifier gain and no trim is needed. A synchronous SAR control in
SystemVerilog runs the converter from a 14 MHz clock, 14 cycles per conversion.

```
            VDDHV                 REFP  REFN                    VDD
              |                     |    |                       |
 VINP ---[sampler: hv bottom-plate ]--[cdac p: 512..1,1 Cu]--top_p--+
 VINN ---[switches + level shifters]--[cdac n: 512..1,1 Cu]--top_n--+--[preamp + OOS]--[StrongARM + SR]--> dec
              |      phi_s, phi_top       ^  bottom plates        |        phi_az            ^ en   |
              |                           |                       VCM                        |      |
              +------------[dac_driver: inverters REFP/REFN]<--up, dn, drv----[sar_control]<-+
                                                                        CLK, RST_N --> DATA[9:0], DONE
```

## Results

Figures from `.ci/run` on clean clones with an empty HOME. The offset rows are from the sign-off run of
commit 7c90561 (exit 0, both configurations SIGNOFF OPEN), the first with the offset rig taking VDDHV
from the corner. The other rows are from the run of commit f701563, which failed only on the offset rows
after a level shifter change that 7c90561 no longer has (design notes). The comparator core is drawn,
and every bench that holds it simulates its extracted netlist with wiring capacitance; the sampler,
clamps, DAC and drivers are schematics with estimated wire loads. `signoff/pending` lists every row that
is not met, with its reason.

| Row | Limit | Worst figure | Source | Run |
|---|---|---|---|---|
| offset_az | within 1.9 mV, mean and 3 sigma | 1.125 mV at fast_hot, 20 samples a corner | extracted core | 7c90561 |
| offset_raw (stretch) | none | -3.05 mV at tt | extracted core | 7c90561 |
| drift (stretch) | at most 1 mV | 0.305 mV at fast_hot, 10 samples at each of three corners | extracted core | 7c90561 |
| codes_typical, codes | at most 2 LSB | 0 LSB at every corner | extracted core, logic in Icarus | f701563 |
| model_agreement | at most 1 LSB | 0 LSB at every corner | model against transistors | f701563 |
| decision_time | at most 15 ns | 6.694 ns at slow_hot | extracted core | f701563 |
| dnl | at most 0.5 LSB | 0.1875 LSB, 10 DAC mismatch samples | model | f701563 |
| inl (stretch) | at most 0.5 LSB | 0.156 LSB | model | f701563 |
| sndr | at least 57 dB | 61.39 dB at slow_hot, comparator noise an estimate from .noise | model | f701563 |
| power | at most 400 uW | 102.4 uW at tt | transistors, gate-level logic | f701563 |
| logic_bench, reset | 0 | 0, 0 | model and RTL in Icarus | f701563 |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 | 9.227 ns, 0.099 ns, 0 | routed netlist | f701563 |
| preamp_gain (project) | at least 12 | 15.89 at fast_hot | extracted core | 7c90561 |
| offset_az_high_cm (project) | within 1.9 mV | 1.157 mV at fast_hot | extracted core | 7c90561 |
| trip_shift (project) | within 0.1 mV | 0.0983 mV at fast_hot | extracted core | f701563 |
| cm_low, cm_high (project) | 0.503 to 0.598 V | 0.5059 V, 0.5930 V | extracted core | f701563 |
| plate_excursion (project) | at most 0.1 V | 0.389 V at slow_hot, unmet | schematic | f701563 |
| hv_gate_max (project) | at most 3.6 V | 3.738 V at fast_hot, unmet | schematic | 7c90561 |

The comparator configuration passes DRC, LVS and capacitance extraction of the drawn core
(6,079 um2, commit 7c90561), and its decision_time is met on the drawn core alone.

Run time. The whole of `.ci/run` took 11,629 CPU seconds (34 minutes on 8 cores) at 7c90561, above the
10,000 s budget, which stays open in `signoff/pending`. Seconds of each bench at f701563, counted from
the run folders by `tools/run_seconds.py`, against the plan's budget: conversion 4,612 (3,400), offset
3,809 (2,000), drift 830 (1,350), power 878 (1,100), decision 631 in eggzero and 665 in the comparator
configuration (800 together), flow 230 (210), leakage, sampler, DAC driver and level shifter 519,
linearity 159 (300), dynamic 33. At 7c90561 the conversion took 4,731 s, the offset 3,276 s and the
drift 654 s, 11,448 s over all benches. The longest single run was a conversion at 1,098 s, under the
20-minute limit.

## Use

You need the `signoff` command on the PATH. It is the project's sign-off tool: it runs the benches at
every corner and holds each figure to the specification, and only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which names each open row with its reason.

| Command | What it does |
|---|---|
| `make test` | builds the logic images and the gate-level netlist, runs the unit and logic tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make convert` | converts the test inputs on the whole transistor-level converter at tt, with the SAR control co-simulated in Icarus, and prints the codes |
| `make overdrive`, `make plots` | the decision time against overdrive, and the datasheet's curves from named run folders (outside CI) |

The tools are ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts
and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages of
`requirements.txt` and the Debian packages that the build uses, then calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `cdac`, `dac_driver` and the top level `eggzero` are typed out by the scripts beside them |
| `rtl/` | `sar_control.sv` |
| `model/` | the real-number model and its bench (`doc/model.rst`) |
| `layout/` | the comparator core's layout script and its picture |
| `benches/` | ngspice decks and the conversion command bench, the co-simulation wrapper and the offset search |
| `tools/` | product measurements: code error, average power, decision time, gate-level netlist writer |
| `tests/` | unit tests of the measurements, the logic testbenches, planted faults |
| `flow/` | synthesis script and the stock OpenROAD flow set-up |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | datasheet, design review, design notes |
