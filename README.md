# kombuf

kombuf is a digital-based unity-gain buffer for the IHP SG13G2 1.2 V core,
built from low-voltage MOS, rhigh and cap_cmim only. It holds the 50 pF
electrode-bias and ADC common-mode net of a wearable ECG patch at the
voltage of a 100 kOhm source for less than 10 uW. There is no bias
current, reference or compensation capacitor: a megohm summing network
adds a common-mode compensation voltage (CMC) to both inputs, two
long-channel inverter chains read the signs of the summed inputs against
their trip point, and AND/NOR gates turn those signs into pushes on the
output or on CMC.

## 1. Block diagram

The follower feedback ties FB to OUT inside kombuf.

```
                R3 (signal)
   IN  o-----/\/\/\-----+------ SP ---[ chain P: 4 inverters ]---+--- DP  --> cmx, out (dummy)
                        |                                        +--- DPB --> out
                  R1   /\/\/\
                        |
   CMC o-----+----------+         cmx: NOR(DP, DN) pulls CMC up, AND(DP, DN) pulls it down
             |          |
            === Ccm R2 /\/\/\       out: PMOS stack (DPB, DN) pulls OUT up,
             |          |              NMOS stack (DPB, DN) pulls OUT down
            VSS         |
                R4      |
   FB  o-----/\/\/\-----+------ SN ---[ chain N: 4 inverters ]---+--- DN  --> cmx, out
   (= OUT)                                                       +--- DNB --> out (dummy)

   OUT o--- 50 pF (the held net)
```

The blocks are one subcircuit each, written by `sizing/size.py` into
`spice/`.

| Block      | Ports                       | Contents                                            |
|------------|-----------------------------|-----------------------------------------------------|
| kombuf_sum | IN FB CMC SP SN VSS         | rhigh arms of 0.4 MOhm units: R1 = R2 = 2.0 MOhm, R3 = R4 = 3.6 MOhm |
| kombuf_det | SP SN DP DPB DN DNB VDD VSS | two equal 4-inverter chains, long-channel first stage |
| kombuf_cmx | DP DN CMC VDD VSS           | NOR pull-up, AND pull-down, 20 pF cap_cmim Ccm      |
| kombuf_out | DPB DN DNB DP OUT VDD VSS   | tri-state push-pull stacks and a matching dummy     |
| kombuf     | IN OUT VDD VSS              | the four blocks, FB tied to OUT, wire loads         |

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands do all the set-up on a fresh machine and run the design:

| Command     | What it does                                                        |
|-------------|---------------------------------------------------------------------|
| `make`      | installs the Python packages, builds the tables and runs every bench at the typical corner, then prints the table |
| `make test` | what CI runs: tables, pytest, the rebuilt-netlist check, signoff/pending and `signoff run` |

`make sim CORNER=slow` (or `typ`, `fast`) runs one corner's benches,
and `make netlist` sizes the blocks again from the tables. The layout,
extraction, error model, datasheet and THD sweep are not built yet, and
their targets say so.

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on its machines
(`signoff help`). Its configuration is `signoff/kombuf.toml`, which
includes the specification's locked limits. Only a run whose last line
reads SIGNOFF PASS is signed off. Until then, every row, cell and fault
that is not met or not built stands in `signoff/pending` with its
reason, and CI prints that list.

## 5. Documents

| File                   | Contents                                        |
|------------------------|-------------------------------------------------|
| doc/operation.rst      | the loop quantities measured at the typical corner |
| doc/design_review.rst  | the review findings and the test covering each  |
| doc/failures.rst       | the design failures met, with cause and fix     |
