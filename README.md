# eggzero

eggzero is a 10-bit, 1 MS/s fully differential SAR ADC on IHP SG13G2 for industrial and automotive
sensor interfaces. The input is sampled on the bottom plates of a binary-weighted cap_cmim DAC by
sg13_hv switches, and one comparator makes the ten decisions of a conversion. The comparator is a
resistively loaded two-stage preamplifier with output offset storage ahead of a StrongARM latch. The
preamplifier is auto-zeroed in a clock phase of its own in every conversion, so the latch offset reaches
the input divided by the preamplifier gain and no trim is needed. A synchronous SAR control in
SystemVerilog runs the converter from a 14 MHz clock, 14 cycles per conversion.

```
         VDDHV -> [vb_regulator: VB = 11/6 REFP]   REFP  REFN                    VDD
                          | VB                       |    |                       |
 VINP ---[sampler: hv bottom-plate switches]--[cdac p: 512..1,1 Cu]--top_p--+
 VINN ---[ + a bootstrap a side            ]--[cdac n: 512..1,1 Cu]--top_n--+--[preamp + OOS]--[StrongARM + SR]--> dec
                          |                     (drawn, extracted)       |     (comparator core: drawn, extracted)
                          |   phi_s               ^  bottom plates       |        phi_az            ^ en   |
                          |                       |                     VCM, phi_top                |      |
                          +----------[dac_driver: REFP/REFN, plate sharing]<--up, dn, drv--[sar_control]<-+
                                                                        CLK, RST_N --> DATA[9:0], DONE
```

Two blocks are drawn and signed off extracted: the comparator core (`layout/comparator.py`) and the
DAC (`layout/cdac.py`), each in a configuration of its own (`signoff/comparator.toml`,
`signoff/cdac.toml`). Every bench that holds either block simulates its extracted netlist. The sampler,
the bootstraps, the VB regulator, the top-plate clamps and the DAC drivers are schematics, and the
routes between blocks carry estimated wire loads. Each bootstrap holds its side's sampling gates at VSS
in hold and at the input plus VB while PHI_S is high, so the switches see the same gate-source voltage
over the input range and never VDDHV.

## Results

Figures from the sign-off run of commit 5b84737: `.ci/run` on a clean clone with an empty HOME, exit 0,
the DAC configuration SIGNOFF PASS, the comparator and converter configurations SIGNOFF OPEN. The
comparator core and the DAC are drawn, and every bench that holds either simulates its extracted netlist
with wiring capacitance; the sampler, clamps and drivers are schematics, and the routes between blocks
carry estimated wire loads. The dnl, inl and sndr rows are figures of the model, whose capacitor weights
the linearity bench takes from the extracted DAC with each of its ten mismatch draws. `signoff/pending`
lists every row that is not met, with its reason. The datasheet (`doc/datasheet.rst`) gives every row
with its corner.

The DAC driver changed after that run (commit 50bc6fc): its NMOS gates come from REFP-supplied inverters,
and the plates of each side are joined while the drivers are off. The conversion, decision and DAC
driver benches were run again at every corner that their rows name with `signoff sim` at that commit,
and the power bench at commit c71e2ee, which takes the power deck under gear. The rows power, cm_low,
cm_high and plate_excursion below give those figures. The codes and the model
agreement stay exact, decision_time reads 7.069 ns at slow_hot and dac_settling 11.59 ns at slow_hot
(at most 20 ns). The whole sign-off run has not been repeated.

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| offset_az | within 1.9 mV, mean and 3 sigma | -1.167 mV at fast_hot, 20 samples a corner | extracted core |
| offset_raw (stretch) | none | -3.12 mV at tt (from -3.91 to 3.78 mV) | extracted core |
| drift (stretch) | at most 1 mV | 0.641 mV, 10 samples at each of three corners | extracted core |
| codes_typical, codes | at most 2 LSB | 0 LSB at every corner | extracted core and DAC, logic in Icarus |
| model_agreement | at most 1 LSB | 0 LSB at every corner | model against transistors, extracted core and DAC |
| decision_time | at most 15 ns | 7.074 ns at slow_hot | extracted core |
| dnl | at most 0.5 LSB | 0.219 LSB, 10 DAC mismatch samples | model, weights of the extracted DAC |
| inl (stretch) | at most 0.5 LSB | 0.202 LSB | model, weights of the extracted DAC |
| sndr | at least 57 dB | 61.46 dB at slow_hot, comparator noise an estimate from .noise | model, weights of the extracted DAC |
| power | at most 400 uW | 109.32 uW at tt | extracted core and DAC, gate-level logic |
| logic_bench, reset | 0 | 0, 0 | model and RTL in Icarus |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 | 9.227 ns, 0.099 ns, 0 | routed netlist |
| preamp_gain (project) | at least 12 | 15.90, lowest of the five corners | extracted core |
| offset_az_high_cm (project) | within 1.9 mV | -1.186 mV at fast_hot | extracted core |
| trip_shift (project) | within 0.1 mV | 0.0989 mV at fast_hot | extracted core |
| cm_low, cm_high (project) | 0.503 to 0.598 V | 0.5066 V at slow_hot, 0.5922 V at slow_cold | extracted core and DAC |
| tracking_spread (project) | at most 0.1 ns | 0.0904 ns | schematic sampler, extracted DAC |
| plate_excursion (project) | at most 0.1 V | 0.0545 V at slow_hot | extracted core and DAC in the whole converter |
| hv_gate_max (project) | at most 3.6 V | 3.738 V at fast_hot, unmet | schematic |

The comparator configuration passes DRC, LVS and capacitance extraction of the drawn core (6,079 um2),
and its decision_time reads 7.035 ns at slow_hot on the drawn core alone. The DAC configuration passes
DRC, LVS and capacitance extraction of the drawn DAC (279.2 x 143.8 um, 40,149 um2) and its own rows
at tt, slow_hot and fast_cold: largest systematic DNL 0.032 LSB at fast_cold (at most 0.1), top-plate
parasitic 523.3 fF a side (at most 655 fF) and 0.00% between the sides (at most 2%). Every planted fault is caught.

Run time. The whole of `.ci/run` took 8,772 CPU seconds (8,686 s user and 87 s system, by
`/usr/bin/time`) and 25 minutes of wall time on 8 cores at 5b84737, under the 10,000 s budget. The
seconds of each bench, counted from its run folders by `tools/run_seconds.py`, are wall seconds of each
run: conversion 3,142, offset 3,012, power 686, drift 573, decision 347 in eggzero and 346 in the
comparator configuration, flow 209, leakage 113, sampler 60, DAC driver 52, dynamic 32, linearity 24,
DAC weights 14, 8,615 s over all benches. The longest single run was a power run at 686 s, under the
20-minute limit. The benches that hold the DAC driver of commit 50bc6fc took about 500 CPU s more
in all (design notes, CI budget), about 9,300 s for the whole run, which has not been repeated.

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
| `layout/` | the comparator core's and the DAC's layout scripts, and the script that draws their pictures |
| `benches/` | ngspice decks and the conversion command bench, the co-simulation wrapper and the offset search |
| `tools/` | product measurements: code error, average power, decision time, DAC weights, net capacitance, sampler SFDR, gate-level netlist writer |
| `tests/` | unit tests of the measurements, the logic testbenches, planted faults |
| `flow/` | synthesis script and the stock OpenROAD flow set-up |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | datasheet, design review, design notes |
