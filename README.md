# hemclock

hemclock is a 3.2 GHz fractional-N bang-bang digital PLL on IHP SG13G2 (1.2 V ±5 %, -40 to 125 °C) that clocks
the PHY of a wide stacked-memory interface. It makes 3.12 to 3.28 GHz from a 125 MHz reference. A DTC delays the
reference by the MASH 1-1's accumulated phase error, so the sense-amplifier BBPD sees only the small residual. A
PI digital filter steers an LC DCO with a MIM coarse bank and switched fine and proportional banks. A CML buffer
drives the PHY, and a four-stage DIV2/3 divider ends in the duty-cycle extension re-timer, which hands the BBPD a
clean FB edge with a pulse near half a period for every modulus.

```
            +--------+      +-----+ CKD  +------+ early +-------------------------------+
 CKREF ---->| refbuf |----->| DTC |----->| BBPD |------>| logic (SystemVerilog)         |
 125 MHz    +--------+      +-----+      +------+       |  PI filter and gears, MASH 1-1,|
                               ^ dtc<10:0>   ^ FB       |  DTC path, P and group on FB   |
                               +-------------|----------|                               |
                                             |          +-------------------------------+
                                +------------+---+          | band<4:0>   | fine<10:0>, prop<4:0>
                                | re-timer       |<-+       v             v
                                | 4 x DIV2/3 MMD |<-+--+-------------------------+   +-----+
                                +----------------+ CKV | DCO: NMOS/PMOS pair,    |-->| CML |--> PHY
                                  ^ P<3:0>, group,     | tail mirror, coil pi    |   +-----+
                                  | restart            | model, MIM coarse bank, |
                                  +--------------------| MOS fine banks          |
                                                       +-------------------------+
```

## Results

Every figure below comes from the run named beside it. "Schematic" means the transistor netlists of spice/ with
estimated wire loads; nothing is extracted yet, and the loop model is not built yet.

RESULTS_TABLE

Rows that are not met or not built yet stand in `signoff/pending`, each with its reason.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines (`signoff help` is its manual).
It runs every bench of `signoff/hemclock.toml` at the typical, slow and fast corners and holds each figure to the
specification's locked limits in `signoff/hemclock.limits.toml`. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Set-up and use

On a fresh machine of the project's kind, two commands do the set-up and the first checks:

```
make loop     # builds the logic and runs the typical closed loop on transistors; prints whether it locked
make test     # builds the logic and passes the tests (pytest and the Icarus benches)
```

Both need the Python packages of `requirements.txt` (`python3 -m pip install -r requirements.txt`). `make bench-NAME
CORNER=slow` runs one bench at one corner, and `make signoff` the whole sign-off. CI runs `.ci/run`, which
installs what it uses, builds, runs `make test`, then `signoff run signoff/hemclock.toml`, and prints
`signoff/pending`.

SIMULATION_SECTION

## Repository

| folder | holds |
|---|---|
| spice/ | one subcircuit a file, each size explained beside its device |
| rtl/ | the logic that acts in the loop, one SystemVerilog module a file |
| benches/ | ngspice decks, the loop bench and the measurement code |
| tb/ | Icarus benches of the logic and the behavioural divider |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | short tests of the measurement code |
