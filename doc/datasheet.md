# hemclock datasheet

hemclock is a fractional-N bang-bang digital PLL for IHP SG13G2 at 1.2 V. It makes a 3.12 to 3.28 GHz clock for
the PHY of a wide stacked-memory interface from a 125 MHz reference, with a fractional word of 20 bits, so the
carrier can be set in steps of 6 Hz. The reference is delayed by a DTC by the accumulated phase error of a MASH
1-1, so the sense-amplifier BBPD sees only the small residual and its gain stays high. A PI digital filter steers
an LC DCO through a MIM coarse bank of 32 bands and MOS fine and proportional banks. A CML buffer drives the PHY,
and a four-stage DIV2/3 divider ends in a duty-cycle extension re-timer, which gives the BBPD a clean FB edge with
a pulse near half a period for every modulus. The logic brings the loop up by itself after reset. It searches
the band by counting, trims the DTC gain by a sign-sign LMS, and keeps the loop gain at its target by a
background gain control.

## Block diagram

```
            +--------+      +-----+ CKD  +------+ early +-------------------------------+
 CKREF ---->| refbuf |----->| DTC |----->| BBPD |------>| logic (SystemVerilog)         |
 125 MHz    +--------+      +-----+      +------+       |  PI filter, gears, gain       |
                               ^ dtc<10:0>   ^ FB       |  control, MASH 1-1, DTC path  |
                               +-------------|----------|  and LMS, band search, lock   |
                                             |          |  detector, sequencer, regs    |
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

The logic runs the datapath on CKL, the falling edge of FB, which in lock comes about 4 ns after each comparison.
The registers, the sequencer and the band search run on CKREF.

## Pins

| pin | direction | level | meaning |
|---|---|---|---|
| vdd, vss | supply | 1.2 V ±5 % | one supply for every block |
| ckref | in | CMOS, rail to rail | 125 MHz reference |
| outp, outn | out | CML | PHY clock, about 600 mV differential peak-to-peak or more into 250 fF a side |
| rst_n | in | CMOS | asynchronous reset of the logic, active low |
| reg_write | in | CMOS, CKREF | writes reg_wdata to reg_address on a rising CKREF edge |
| reg_address[3:0] | in | CMOS, CKREF | register address, for writes and reads |
| reg_wdata[15:0] | in | CMOS, CKREF | write data |
| reg_rdata[15:0] | out | CMOS | the register at reg_address, combinational |
| locked | out | CMOS, CKREF | lock flag |
| cal_failed | out | CMOS, CKREF | the band search found no band for the word |

The coil is outside the drawn blocks. It connects between the DCO's tank nodes as a pi model of 1.5 nH with a Q of
10 at 3.2 GHz.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.14 | 1.20 | 1.26 | V |
| junction temperature | -40 | 27 | 125 | °C |
| reference frequency | | 125 | | MHz |
| reference edges (10 to 90 %) | | 60 | | ps |
| frequency word N + alpha | 24.96 | | 26.24 | |
| output frequency | 3.12 | | 3.28 | GHz |
| PHY load, each side | | 250 | | fF |

The corners of the tables below are tt at 1.2 V and 27 °C, slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V,
-40 °C).

## Registers

The registers sit on a synchronous port on CKREF. Every register is 16 bits wide and reads back what was written, except where the table says otherwise. Bits not listed read 0, and writes to 0xC to 0xF are ignored. Writes to WORD_LOW and DTC_GAIN_LOW only stage their half. A write to any other writable register is an apply: the sequencer takes the whole register set at once, so a word or a gain is never used half-written.

| address | name | bits | field | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | enable | 1 | 0 stops the sequencer with the divider held |
| | | 1 | hold | 0 | freezes the filter and the gears (open loop at the present codes) |
| | | 2 | band_search | 1 | 0 skips the band search and uses band_preset |
| | | 3 | lms | 1 | runs the DTC gain LMS; 0 uses the written DTC gain |
| | | 4 | gain_control | 1 | runs the gain control and its dither; 0 uses the written Kp |
| | | 5 | direct | 0 | skips the bias wait and band search: every apply restarts the divider at once with the presets |
| | | 6 | aid | 1 | runs the frequency aid in acquisition |
| | | 7 | sigma_delta | 1 | carries the integral's fraction onto the fine code; 0 truncates it |
| 0x1 | WORD_LOW | 15:0 | word[15:0] | 0x999A | staged, applied with WORD_HIGH |
| 0x2 | WORD_HIGH | 8:0 | word[24:16] | 0x0199 | writing it applies the whole 25-bit word N + alpha (5 integer, 20 fraction bits), reset 25.6 |
| 0x3 | PRESET | 10:0 | fine_preset | 1024 | fine code while the loop is open, and the integral's start |
| | | 15:11 | band_preset | 16 | band when band_search is 0 or direct is 1 |
| 0x4 | GAIN | 3:0 | kp | 4 | proportional units in tracking; the gain control starts from it |
| | | 6:4 | ki_shift | 6 | Ki = Kp / 2^ki_shift in frequency |
| 0x5 | DTC_GAIN_LOW | 15:0 | dtc_gain[15:0] | 0x86A0 | staged; reads the live LMS gain |
| 0x6 | DTC_GAIN_HIGH | 3:0 | dtc_gain[19:16] | 0x1 | writing it applies the gain (DTC LSB per DCO period, 8 fraction bits, reset 390.625) and restarts the LMS from it; reads the live LMS gain |
| 0x7 | DTC_OFFSET | 10:0 | dtc_offset | 633 | DTC LSB added to the scaled residual; the mean code is dtc_gain + dtc_offset |
| | | 14:12 | start_trim | 0 | signed trim of the first modulus after restart |
| 0x8 | GEARS | 3:0 | gear_start | 0 | first gear |
| | | 7:4 | gear_stop | 8 | last gear (8 is tracking) |
| | | 15:8 | restart_cycles | 4 | rising CKREF edges that restart is held for |
| 0x9 | ACQ_STEP | 10:0 | acq_step | 400 | gear 0 step in fine LSB |
| | | 15:12 | lms_gear | 5 | gear from which the LMS runs; the gears wait there until it has converged |
| 0xA | GAIN_TARGET | 9:0 | target | 368 | the gain control's target of Kp times the dither correlation, in 1/1024 |
| | | 12:10 | window_start | 2 | first correlation window, 512 << window_start signs (2048) |
| | | 15:13 | window_final | 5 | full correlation window, 512 << window_final signs (16384) |
| 0xB | LOCK | 7:0 | balance | 64 | largest early-minus-late difference in a 256-sign lock window |
| | | 11:8 | lock_windows | 1 | good windows in a row before the flag rises |
| 0xC | STATUS | 0 | locked | | the locked output |
| (read only) | | 1 | cal_failed | | the cal_failed output |
| | | 2 | fine_limit | | fine code within Kp of 0 or 2047 |
| | | 3 | lms_converged | | the LMS has left its fast step |
| | | 7:4 | state | | sequencer state (see Sequencer) |
| | | 12:8 | band | | the band output |
| 0xD | LOOP_STATUS | 10:0 | fine | | fine code, sampled every 16 CKL |
| (read only) | | 14:11 | kp | | Kp in use |

The reset values bring the loop up at 25.6 (3.2 GHz) with no register write. A write to CONTROL must keep bit 7 set for the sigma-delta, and a write to ACQ_STEP sets lms_gear as well, so software that wants the reset behaviour writes 5 there.

## Lock sequence

After reset the logic brings the loop up without a register write. The sequencer waits 0.5 us for the bias, then
counts FB against CKREF to find the band (a 5-bit search over 64 reference cycles a step, then one to three refine
counts over 384 cycles). It restarts the divider on a reference edge, so the loop closes within half a nanosecond of
phase, and the acquisition gears halve the step from gear 0 to tracking. The DTC gain LMS runs from gear 5, and the
gears wait there until it has left its fast step. In tracking the gain control starts, the lock detector judges
windows of 256 signs, and the lock flag rises. A write of a new word that lies within 256 fine LSB of the band's
centre is taken with the loop closed; a larger move refines the band first.

LOCK_SEQUENCE_TABLE

## Performance

RESULTS_TEXT

RESULTS_TABLE

## Area

AREA_TEXT

## Power

POWER_TEXT

## Jitter budget

JITTER_TEXT

## Plots

| plot | shows |
|---|---|
| ![tuning](plots/tuning_tt.png) | DCO tuning curves of every band at tt, from the dco bench |
| ![lock](plots/lock_tt.png) | lock transient of the transistor loop at tt with the model beside it |
| ![phase noise](plots/phase_noise_tt.png) | phase noise by source at tt, an estimate from simulated sensitivities and device noise |
| ![retimer](plots/layout_retimer.png) | the drawn re-timer; doc/plots/layout_div23_tspc.png, layout_div23.png and layout_div23_static.png show the other divider cells |
| ![logic](plots/flow_routing.png) | the routed logic from the stock OpenROAD flow |
