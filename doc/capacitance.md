# Pin and Z capacitances

A pin capacitance is the charge that a ramp source on the pin delivers once the cell has settled, less the leakage of the final state, divided by the swing. guts measures it in every state of the other inputs, and a tri-state output's Z capacitance in every state of the data inputs with the driver off. A node behind an off device charges through subthreshold current for microseconds to milliseconds after the ramp, so the charge is followed until it stops moving rather than over a fixed window.

## Testbench and rule

`decks/capacitance.sp` drives the pin with an ideal source, ties the other inputs to their levels and leaves the outputs open. Each ramp is its own run. The source holds the start rail, ramps to the other rail with the header's driver waveform at the configured slew, and holds it there. The transient therefore starts from the DC operating point of the start level. Before the transient an `op` analysis of the final state is run, with the source's DC value at the end level, and its source current is the leakage that is subtracted.

The charge is read at every configured window length, counted from the start of the ramp, from one transient that runs to the longest length. Each window end is a breakpoint of the source, so that a time step ends on it. A ramp settles at the first length whose charge lies within 0.1 % of the charge at the length before it and at every longer length. A charge can stay flat for a decade and still move later, so a single pair of lengths within 0.1 % is not enough. In a one-off batch ngspice run with the deck's options, the rising ramp of mux2_4's A0 with A1 at 0 and S at 1 read 1.38106 fF at 1 us and 1.38060 fF at 10 us, then 1.38399 fF at 100 us and 1.38661 fF from 1 ms on, and guts settles it at 10 ms. The settled charge is the one at the settling length.

| setting | value | where |
|---|---|---|
| ramp slew | 0.1224745 ns, from 50 ps | `[capacitance] slew` in `config/default.toml`, `CHARGE_START` in `src/simulate/deck.rs` |
| window lengths | 1 ns to 100 ms, one a decade (at most 16) | `[capacitance] windows_ns` |
| settled | within 0.1 % from the length before | `SETTLED_SHARE` in `src/measure.rs` |
| ramps of one state | within 1 % of their mean | `RAMP_AGREEMENT` in `src/measure.rs` |
| time step | at most 100 us, backward Euler | `CHARGE_MAX_STEP` in `src/simulate/deck.rs`, `.options` in `decks/capacitance.sp` |

A state's capacitance is the mean of its rising and its falling ramp. The written `capacitance` of a pin is that of its largest state, and an input's `rise_capacitance` and `fall_capacitance` are its largest rising-ramp and falling-ramp readings. Every ramp, with its settled capacitance and settling length, is listed in `build/data/capacitance.csv`.

A ramp fails, naming the charge at every length, when it has not settled by the last length or when its charge flows the wrong way for the ramp. A state is refused, naming both ramps, when they differ by more than 1 % of their mean, because a settled state stores the same charge whichever way it is reached. Either stops the run, as any failed run does.

Every step is backward Euler (`maxord=1`). The charge that such a step delivers through a capacitance is exactly the current at the step's end times the step, so the step integral of the source current is the charge that the simulator itself moved. The trapezoidal rule starts again with a backward Euler step after each breakpoint, and a trapezoid over those samples misstates the charge at each corner of the ramp. With the trapezoidal rule, one-off runs of the worker on a2bb2o_1's B1 testbench (A1_N, A2_N and B2 at 0, rising ramp) read 0.95283 fF to 0.95738 fF as the step cap went from 10 us to 1 ms. With backward Euler the same runs read 0.955318 fF at every cap from 10 us to 1 ms, and a cap of 10 ms ended in "timestep too small" at the ramp's start. On ebufn_1's Z with A at 1 the caps of 10 us to 1 ms agreed within 0.11 %, the difference being a rising ramp that settled at 1 ms instead of 100 us. The current of a resistive path is read at the step's end too, which the ngspice test's 1 Gohm leak shows as 0.001 % of its 2 fF.

One transient to the longest length costs less than a transient to each length in turn. On ebufn_1's Z testbench (A at 1, rising ramp, batch ngspice with the same options) the analysis to 100 ms took 0.72 s, and the nine transients to 1 ns, 10 ns and so on up to 100 ms took 4.94 s together, against a load of the model library of about 11 s.

## Figures

These figures come from `guts run --jobs 3 --build build/final` at commit cc27816, at tt, 25 C and 1.80 V, on the six configured cells. Its arc runs came from the cache, and it simulated the 136 capacitance runs (68 states, two ramps each), of which every one settled. The written values before are those of the models committed at commit 7bb541a (two ramps 1 ns apart in one run), and the independent study is the one quoted in issue 21 (batch ngspice, gear integration).

| driver | largest Z state | rising ramp | falling ramp | written | written before | independent study |
|---|---|---|---|---|---|---|
| ebufn_1 | A at 1 | 1.6014 fF (100 us) | 1.5999 fF (1 ms) | 1.6006 fF | 1.5499 fF | 1.6016 fF |
| ebufn_8 | A at 1 | 12.7166 fF (100 us) | 12.7044 fF (1 ms) | 12.7105 fF | 12.3171 fF | 12.68 fF to 12.72 fF |
| einvp_2 | A at 0 | 3.1792 fF (100 us) | 3.1761 fF (1 ms) | 3.1776 fF | 3.0790 fF | 3.17 fF to 3.18 fF |
| einvn_4 | A at 0 | 6.3646 fF (1 ms) | 6.3522 fF (1 ms) | 6.3584 fF | 6.1580 fF | 6.34 fF to 6.36 fF |

The other Z state of each driver settles as well (ebufn_1 1.3505 fF, ebufn_8 10.8039 fF, einvp_2 2.7010 fF, einvn_4 5.4019 fF). Every written Z capacitance is 3.2 % to 3.3 % above the one written before.

| cell | pin | written | written before |
|---|---|---|---|
| a2bb2o_1 | A1_N | 1.0816 fF | 1.0764 fF |
| a2bb2o_1 | A2_N | 1.0902 fF | 1.0902 fF |
| a2bb2o_1 | B1 | 1.0567 fF | 1.0441 fF |
| a2bb2o_1 | B2 | 1.0815 fF | 1.0761 fF |
| ebufn_1 | A | 1.3312 fF | 1.3312 fF |
| ebufn_1 | TE_B | 2.3537 fF | 2.3280 fF |
| ebufn_8 | A | 4.1128 fF | 4.1128 fF |
| ebufn_8 | TE_B | 9.7626 fF | 9.5707 fF |
| einvn_4 | A | 8.2256 fF | 8.2256 fF |
| einvn_4 | TE_B | 5.9095 fF | 5.8132 fF |
| einvp_2 | A | 4.1128 fF | 4.1128 fF |
| einvp_2 | TE | 3.0478 fF | 2.9977 fF |
| mux2_4 | A0 | 2.0564 fF | 2.0563 fF |
| mux2_4 | A1 | 2.0564 fF | 2.0563 fF |
| mux2_4 | S | 4.0572 fF | 4.0334 fF |

Of the 136 ramps, 60 settled at 10 ns, 1 at 1 us, 11 at 10 us, 14 at 100 us, 18 at 1 ms, 22 at 10 ms and 10 at 100 ms. The rising and falling ramps of a state differ by at most 0.195 % (einvn_4's Z with A at 0), and by at most 0.06 % on every input. The simulation took 192.2 s of wall time on 3 workers. Of its 572.3 s of worker time, 390.4 s went into 19 testbench loads and 180.7 s into the 136 runs, 1.33 s a run, on a machine that other jobs kept loaded.

With lengths up to 10 ms only, six ramps did not settle. That run was `guts run --jobs 3` on an earlier state of this change (lengths up to 10 ms, the trapezoidal rule and a step cap of 1 % of the longest length), before commit cc27816. Each of the six ramps ends with a driver off, whose open output then drifts through leakage for milliseconds. einvn_4's A with TE_B at 1 moved from 5.7709 fF at 1 ms to 5.9275 fF at 10 ms, and einvp_2's A with TE at 0 from 2.8860 fF to 2.9643 fF, which are not the largest states of their pins. The other four are the turn-off ramps of the enable pins (ebufn_1 and ebufn_8 TE_B with A at 1, einvn_4 TE_B with A at 0, einvp_2 TE with A at 1), which moved by 0.18 % to 0.33 % over the last decade. They are the largest states of their pins, and their written values are 1.1 % to 2.0 % above the ones written before. With the 100 ms length every ramp settles.

Because each ramp runs from one operating point to the other, a settled rising and falling ramp move the same charge, and the readings above agree accordingly. That charge includes whatever the open output of a driver that is off takes on its way to its leakage-set level. In a circuit that level is set by the bus, so the enable pins' written capacitances are larger than the charge that such a pin draws within a microsecond (ebufn_1's TE_B with A at 1 had drawn 2.3294 fF by 1 us in the run with lengths up to 10 ms, against 2.3537 fF settled).

## Z capacitance check

`guts check z-capacitance --jobs 3 --build build/final`, on the Liberty of the run above, passed. It compares each written Z capacitance with the AC capacitance at 1 MHz with the driver off, averaged over seven biases from 0 V to 1.80 V, the largest data state kept.

| driver | written | AC, mean of seven biases | AC over written | error over the 10 % bound |
|---|---|---|---|---|
| ebufn_1 | 1.601 fF | 1.572 fF | 0.982 | 0.183 |
| ebufn_8 | 12.711 fF | 12.497 fF | 0.983 | 0.171 |
| einvp_2 | 3.178 fF | 3.124 fF | 0.983 | 0.171 |
| einvn_4 | 6.358 fF | 6.085 fF | 0.957 | 0.450 |

The AC capacitance depends strongly on the bias, because the off devices' junctions and overlaps change with the output level. In a one-off batch ngspice run of ebufn_1 with A at 1 and TE_B at 1, it rose from 0.505 fF at 0 V to 1.702 fF at 0.90 V and 2.660 fF at 1.80 V, so at mid-swing it lies 6.3 % above the settled charge, while the mean of the seven biases lies 1.8 % below it.
