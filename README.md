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

Figures from `make test` in a clean clone of commit 4037513 on 2026-12-24 (`signoff run
signoff/eggzero.toml`, all five corners), unless the last column names another run. Every transistor
figure is from the schematic with estimated wire loads, because no layout has been drawn yet; nothing here
is from an extracted layout or the model. `signoff/pending` lists every row that is not met or not built,
with its reason.

| Row | Limit | Worst figure | Source | Run |
|---|---|---|---|---|
| offset_az | within 1.9 mV, mean and 3 sigma | 0.53 mV (tt, 20 samples) | schematic | sign-off run |
| offset_raw (stretch) | none | -2.73 mV (tt, 20 samples) | schematic | sign-off run |
| codes_typical, codes | at most 2 LSB | 0 LSB at every corner, 20 inputs each | schematic, logic in Icarus | sign-off run |
| decision_time | at most 15 ns | 5.71 ns at slow_hot | schematic | sign-off run |
| power | at most 400 uW | 100.1 uW at tt | schematic, gate-level logic | sign-off run |
| reset | 0 unknown outputs | 0 | RTL in Icarus | sign-off run |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 9.07 ns, 0.10 ns | routed netlist | sign-off run |
| flow_violations | 0 | 0 | routed netlist | sign-off run |
| zero_scale (project) | 0 LSB | 0 LSB | schematic | sign-off run |
| preamp_gain (project) | at least 12 | 28.0 (tt, 20 samples) | schematic | sign-off run |
| trip_shift (project) | within 0.1 mV | -0.114 mV at fast_hot, unmet | schematic | sign-off run |
| tracking_tau (project) | at most 3 ns | 1.92 ns at slow_hot | schematic | sign-off run |
| tracking_spread (project) | at most 0.1 ns | 0.091 ns at slow_hot | schematic | sign-off run |
| sampler_shifters (project) | at most 5 ns | 3.11 ns at slow_hot | schematic | sign-off run |
| hv_gate_max (project) | at most 3.6 V | 3.74 V at fast_hot, unmet | schematic | sign-off run |
| shifter_cross (project) | at most 5 ns | 1.64 ns | schematic | sign-off run |
| dac_settling (project) | at most 20 ns | 5.67 ns at slow_hot | schematic | sign-off run |
| model_agreement, dnl, sndr, logic_bench, inl, drift | | not built yet | | `signoff/pending` |

Power at tt splits into VDD 67.5 uW, VDDHV 17.0, REFP 12.9, REFN -0.7, IBIAS 3.2 and CLK 0.2 uW (power
bench output at tt, by hand). The whole of `.ci/run` took 1358 s (23 minutes) on 8 cores, nearly all of it in the sign-off run. The offset bench
takes 100 to 135 s a sample, and the conversion bench about 12 minutes a corner, so a machine with two
cores will need about three times as long.

## Use

You need the `signoff` command on the PATH. It is the project's sign-off tool: it runs the benches at
every corner and holds each figure to the specification, and only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which names each open row with its reason.

| Command | What it does |
|---|---|
| `make test` | builds the logic images and the gate-level netlist, runs the unit and logic tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make convert` | converts the test inputs on the whole transistor-level converter at tt, with the SAR control co-simulated in Icarus, and prints the codes |

The tools are ngspice 45 with d_cosim, Icarus Verilog 13, Yosys with read_slang, OpenROAD-flow-scripts
and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages of
`requirements.txt` and the Debian packages that the build uses, then calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `cdac`, `dac_driver` and the top level `eggzero` are typed out by the scripts beside them |
| `rtl/` | `sar_control.sv` |
| `benches/` | ngspice decks and the conversion command bench, the co-simulation wrapper and the offset search |
| `tools/` | product measurements: code error, average power, decision time, gate-level netlist writer |
| `tests/` | unit tests of the measurements, the logic testbenches, planted faults |
| `flow/` | synthesis script and the stock OpenROAD flow set-up |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | datasheet, design review, design notes |
