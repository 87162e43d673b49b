# dll_ctrl

dll_ctrl is the control logic of dll_x4. It runs on t0, the line's first tap, and sets the band, the preset of the
loop capacitor and the comparator enable from the samplers (early, late, hm2, hm3) and the window comparators (vc_lo,
vc_hi). A small APB register block on pclk controls it and reports its state. Every asynchronous input passes a
two-flop synchroniser on t0, so a flag of reference period n is acted on at the t0 edge n + 3.

## 1. Operation

Reset holds en low and preset high, so vctrl sits at vdd and the line has its minimum delay, in band 0. After reset
the sequencer presets for 7 cycles, releases preset for 1 cycle and then raises en on a t0 edge. The comparator's
first event is then a t8 edge, so the loop approaches D = T from below and cannot settle at 2T.

The band search uses the window comparators and time-outs alone, because the level samplers do not read the phase
while the error exceeds the reference's high or low time. A band trial ends in one of these ways:

- 32 clean cycles in a row (vc_lo, vc_hi, early, late, hm2 and hm3 all low) declare lock.
- vc_lo set for 4 cycles in a row, or no lock within 400 cycles of en, moves to the next band from the preset.
  After band 3 the search stops with fail = too_slow.
- In the first band (band 0, or the override band), vc_hi still set at the 400-cycle time-out stops the search with
  fail = too_fast.

A failed search holds preset high and en low until CTRL.enable is cleared and set again. While locked, early or late
in 32 cycles in a row is a loss of lock, which starts the search again from the first band, or from the band that was
locked if CTRL.fast_relock is set (the first band follows if that trial fails). A 100 ps step of the reference period
must not trip it. Leaving the window while locked only sets STATUS.out_of_window. (hm2, hm3) away from (0, 0) for 8
cycles while locked is a lock to 2T or 3T. It sets STATUS.harmonic and starts the search again from the first band.

The sequencer runs on t0 and cannot see its own clock stop, so a reference monitor on pclk watches it. Every report
that the t0 side sends through its handshake (section 3) serves as a heartbeat. A handshake cannot alias the way a
sampled toggle of t0 can when pclk is an exact fraction of the reference. After 16 pclk cycles with no new report,
ref_lost is set, and it holds the sequencer in reset without the help of t0: preset rises and en, locked and fail
fall within 19 pclk cycles of the last t0 edge (0.19 µs at pclk 100 MHz, 0.76 µs at 25 MHz, 1.9 µs at 10 MHz). The
band and the sticky status bits are kept. While t0 runs, a report reaches pclk at least every 3 pclk plus 3 t0
cycles, which stays under the limit for a t0 of 23 MHz or faster at pclk 100 MHz.

When t0 returns, its first report clears ref_lost and the sequencer leaves reset on the second t0 edge after that.
Acquisition restarts with the full preset, because the pump may have pulled vctrl far while the last t8 edge went
unanswered. The first trial uses the band that was in use, and the search continues from the first band if that trial
fails. ref_lost is also set while rst_n holds the t0 side in reset with presetn released.

## 2. Ports

The ports are listed below. band, preset, en, locked and fail are flip-flop outputs or decodes of the state
register on t0.

| Port | Direction | Width | Function |
|---|---|---|---|
| t0 | in | 1 | Clock, from the first tap through the logic clock buffer |
| rst_n | in | 1 | Asynchronous reset, active low, released on the second t0 edge |
| early, late | in | 1 | Samplers: t8 leads or lags t0 by more than about 80 ps |
| hm2, hm3 | in | 1 | Harmonic-lock flags, (0, 0) in a true lock |
| vc_lo, vc_hi | in | 1 | vctrl below 0.3·vdd or above 0.7·vdd |
| band | out | 2 | Band code, 0 is the fastest band |
| preset | out | 1 | High holds vctrl at vdd |
| en | out | 1 | Comparator enable |
| locked | out | 1 | Lock declared |
| fail | out | 2 | 0 none, 1 too_fast, 2 too_slow |
| pclk | in | 1 | Register clock, 10 to 100 MHz, asynchronous to t0 |
| presetn | in | 1 | APB reset, active low, released by the bus on a pclk edge |
| psel, penable, pwrite | in | 1 | APB control |
| paddr | in | [4:2] | Word address |
| pwdata, prdata | in, out | 8 | Write and read data |
| pready | out | 1 | Always high, no wait states |
| pslverr | out | 1 | High in the access phase of a write to a read-only word or any access to an unmapped word |

## 3. Registers

The registers are listed below. Words 0x10 to 0x1C are unmapped: a read or write there answers pslverr, reads 0 and
changes nothing, and so does a write to STATUS, LOCKTIME or ID.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x0 | CTRL | read, write | 0x01 | 0 enable, 1 fast_relock, 2 band_override, 4:3 override band |
| 0x4 | STATUS | read | 0x00 | 0 locked, 2:1 fail, 3 ref_lost, 5:4 band, 6 out_of_window, 7 harmonic |
| 0x8 | LOCKTIME | read | 0x00 | t0 cycles from the start of acquisition to lock, divided by 16, saturating at 255 |
| 0xC | ID | read | 0x44 | Block identifier |

out_of_window and harmonic are sticky. They clear when acquisition starts from reset or from CTRL.enable, and not on
a relock or on the restart after a lost reference. ref_lost is not sticky. It reads 1 while the monitor sees no t0,
and locked and fail then read 0 because the sequencer is held in reset. A change of CTRL.band_override or its band
takes effect at the next band trial.

CTRL crosses from pclk to t0, and STATUS and LOCKTIME from t0 to pclk, each through a request/acknowledge handshake
that starts again as soon as it ends. The word is loaded on the edge that toggles the request and held until the
acknowledge returns, so the other side only ever copies a settled word. A change reaches the other side within 6
cycles of the receiving clock plus 4 of the sending one. While t0 is stopped, LOCKTIME and the band and sticky bits of
STATUS keep their last value.

## 4. Verification

The testbench (tests/logic) closes the loop around the z-domain loop model (dllx4.model) with the tt parameters of
tests/cases/model_params_tt.json. It drives t0 as the reference, steps the model once a period with the band, preset
and en that the RTL has 1 ns after the rising edge, and drives the six flags back into the RTL. Every case also
checks that en rises only with preset low, that preset and en are never high together, and that the band holds
while en is high. A lock must come within 20 µs, at D = T, exactly 32 clean model cycles after the last unclean one.
The gain cases scale the model's pump so that the loop gain at the lock point of the fastest band that holds the
reference inside the window is 0.03 or 0.2.

| Case | Stimulus | Pass when |
|---|---|---|
| lock_75mhz_kmin, _kmax | 75 MHz, K = 0.03 and 0.2 | lock, held 64 cycles, error under 50 ps |
| lock_100mhz_kmin, _kmax | 100 MHz, K = 0.03 and 0.2 | as above |
| lock_150mhz_kmin, _kmax | 150 MHz, K = 0.03 and 0.2 | as above |
| lock_near_window_top_kmin | 150 MHz, line scaled to lock band 0 25 mV under the level at which vc_hi clears, K = 0.03 | as above, in band 0, no too_fast |
| lock_near_window_bottom_kmin | 80 MHz, line scaled to lock band 2 12 mV over the level at which vc_lo sets, K = 0.03 | as above, in band 2 |
| reference_above_every_band | 260 MHz | fail = too_fast, never locked, preset high and en low, STATUS agrees |
| reference_below_every_band | 36 MHz, pclk 99.3 MHz | fail = too_slow, as above, STATUS.ref_lost clear |
| phase_step_holds_lock_kmin, _kmax | 150 MHz, period grows by 100 ps in lock | locked throughout, error under 50 ps after 300 cycles |
| reference_drop_loses_lock | 100 MHz locked, then 30 MHz | lock lost 32 to 40 cycles after the step, the search restarts in band 0 and ends in too_slow |
| fast_relock_tries_last_band | as above with fast_relock | the first trial after the loss uses the band that was locked |
| window_exit_holds_lock | 150 MHz locked in band 0, then 75 MHz | locked throughout, STATUS.out_of_window set |
| harmonic_lock_recovered | 75 MHz locked in band 2, then 150 MHz (D = 2T) | lock left within 12 cycles, relock at D = T, STATUS.harmonic set |
| registers_pclk_near_t0, registers_pclk_10mhz | 100 MHz with pclk at 99.3 MHz, 150 MHz with pclk at 10.03 MHz | reset values, ID, STATUS and LOCKTIME in lock, pslverr and no change on read-only writes, enable low stops the loop, band override locks in the given band without a search |
| ref_lost_75mhz_pclk_100mhz, _25mhz, ref_lost_150mhz_pclk_100mhz, _25mhz | locked at 75 or 150 MHz with pclk at 100 or 25 MHz, t0 stopped high for 1 µs, returned, then stopped low for 1 µs | locked and en low and preset high within 19 pclk cycles of the stop, STATUS reads ref_lost alone, band kept; after each return the first trial is in the band that was locked, lock at D = T within 20 µs, STATUS reads locked alone |
| ref_monitor_no_alias | t0 at 100 MHz, pclk at t0/2 and t0/4, exact and ±100 ppm, flags held clean without the model | lock held for 10⁵ pclk cycles, then a stop of t0 seen within 19 pclk cycles |

The model holds vctrl while t0 is stopped, so the ref_lost cases check the sequence of the restart, and not the
recovery from the vctrl that the pump would leave behind.

The reset test (tests/logic/dll_ctrl_reset_tb.sv) starts both resets from unknown with the six flags and the bus
unknown, releases them after 8 cycles and reads every register. It then stops t0 for 64 pclk cycles, reads STATUS,
runs t0 again and reads STATUS once more. It counts the output bits that are unknown on any clock edge from 1 ns on.
The command `python3 benches/logic.py` runs both and prints failed_cases and unknown_outputs.
`python3 benches/logic.py lock-time --params FILE --fref-mhz 75` runs the search from reset around the model at those
parameters and prints lock_time_us.

Yosys must synthesise the RTL with no latch:
`yosys -p "read_slang rtl/dll_ctrl.sv; synth -top dll_ctrl; select -assert-none t:\$*latch*"`.
