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

RESULTS_TABLE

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
