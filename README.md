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

Figures from the runs named in the last column. Every transistor figure is from the schematic with
estimated wire loads, because no layout has been drawn yet; nothing here is from an extracted layout or
the model. The CI run of `signoff run signoff/eggzero.toml` prints the full table at every corner, and
`signoff/pending` lists every row that is not met or not built, with its reason.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| codes_typical | at most 2 LSB | 0 LSB on all 20 inputs | schematic | conversion bench at tt, by hand with the conversion command |
| codes | at most 2 LSB | 1 LSB at slow_hot (code 52 for 51 at -0.9 FS, 0.50 V) | schematic | `signoff sim signoff/eggzero.toml conversion --corner slow_hot` |
| zero_scale (project) | 0 LSB | 0 LSB at tt and slow_hot | schematic | the same two runs |
| decision_time | at most 15 ns | 4.67 ns at slow_cold | schematic | `signoff sim signoff/eggzero.toml decision --corner slow_cold` |
| power | at most 400 uW | 100 uW (VDD 67.5, VDDHV 17.0, REFP 12.9, REFN -0.7, IBIAS 3.2, CLK 0.2) | schematic, gate-level logic | power deck at tt with the time step capped at 0.1 ns, by hand |
| dac_settling (project) | at most 20 ns | 5.67 ns at slow_hot | schematic | `signoff sim signoff/eggzero.toml dac_driver --corner slow_hot` |
| tracking_tau (project) | at most 3 ns | 1.92 ns at slow_hot | schematic | sampler bench by hand at slow_hot |
| tracking_spread (project) | at most 0.1 ns | 0.091 ns at slow_hot | schematic | sampler bench by hand at slow_hot |
| hv_gate_max (project) | at most 3.6 V | 3.74 V at fast_hot, unmet | schematic | `signoff sim signoff/eggzero.toml sampler --corner fast_hot` |
| shifter_cross (project) | at most 5 ns | 1.64 ns at ss, 1.08 V, 3.6 V, -40 C | schematic | level shifter bench by hand |
| trip_shift (project) | within 0.1 mV | -0.114 mV at fast_hot, unmet | schematic | `signoff sim signoff/eggzero.toml leakage --corner fast_hot` |
| offset_az | within 1.9 mV, mean and 3 sigma | -0.03 mV mean, 0.12 mV sigma over seeds 1 to 10 at tt | schematic | offset bench by hand, ten fixed seeds |
| model_agreement, dnl, inl, sndr, logic_bench | | not built yet | | see `signoff/pending` |

The logic figures come from `bash tests/logic/run.sh` (rtl_failures = 0, reset_unknowns = 0) and the
stock OpenROAD flow, `bash flow/run.sh` (setup slack 9.07 ns, hold slack 0.10 ns, no routing
violations, at 14 MHz over the slow and fast corners with a 5% derate).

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
