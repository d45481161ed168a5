# Receive logic

The logic takes the data and error words of the two deserialisers at 200 MHz
and runs everything else at 100 MHz. It trims the four slicers and centres
rdac with one offset loop, adapts the DFE tap and the error level dlev with
sign-sign LMS, and checks the link with PRBS7 before it reports READY. The top
module is `sumlux_logic`, and each of its seven modules, the reset synchroniser
`reset_sync` included, is one file in this folder.

## Clocks and words

`word_align` captures `dq[7:0]` and `eq[7:0]` on the falling edge of ck200,
half a period after the deserialisers update them, so a late clock in the
logic never samples a changing word. Each rising edge of ck100 takes the two
words captured since the previous one. The earlier word is placed in the low
byte, so bit 0 of a 16-bit word is its earliest bit, and the even bits come
from the slicers clocked on ck0 (d0 and e0). ck100 must rise with every other
rising edge of ck200, which the divider guarantees once it leaves reset.

`rst_n` is asserted asynchronously, so every output is known from the first
cycle of reset. Its release passes through two-flop synchronisers
(`reset_sync`), one clocked on the rising edge of ck100 for the logic and one
on the falling edge of ck200 for the capture stage, so that recovery and
removal are timed against the edge that each flop uses. The logic leaves reset
on the second rising edge of ck100 after `rst_n` rises, and a register write is
taken from the third edge on.

## Bring-up

The sequencer waits in RESET until you set `CTRL.run`. It then steps through
the states below and stops in READY or FAULT. Clearing `run` returns it to
RESET from any state. A complete bring-up takes about 21,800 cycles of ck100,
and about 2,430 more for each pass of CAL_REPLICA or RECENTRE that ends with
one rdac crossing beyond a rail (see Offset loop).

To move the link to the other fibre, you change the long fibre bit of CTRL
and keep `run` set. A write that changes the selected channel mode while
`run` is set restarts bring-up from SETTLE in any state, READY and FAULT
included. That is a write to CTRL that flips the fibre bit with `run` still
set, or a write that changes a field of the selected mode register. The
sequencer enters SETTLE one cycle after the write takes effect, clears the tap,
dlev and the PRBS count, and then applies the new mode's CTLE code, summer
gain, front-end load code and TIA divider in MODE and its starting tap and dlev
in ADAPT. rdac and the slicer trims keep their codes until the offset loop
measures them again. A write of the same value, or a write to the mode
register that is not selected, leaves bring-up running.

The offset loop is held idle in RESET and SETTLE, so a measurement cut short
by a restart or by clearing `run` never reports to the next bring-up.

| Code | State | Action | Time-out (cycles) |
|---|---|---|---|
| 0 | RESET | Waits for `run` | none |
| 1 | SETTLE | Waits 64 cycles | 128 |
| 2 | MODE | Applies the CTLE code, summer gain, front-end load code and TIA divider of the selected channel mode | 16 |
| 3 | CAL_SLICER | Trims d0, d1, e0 and e1 in turn with `zero` asserted | 12,000 |
| 4 | CAL_REPLICA | Centres rdac on live data at d0, with the tap and dlev at zero | 6,000 |
| 5 | ADAPT | Loads the mode's starting tap and dlev, then adapts for 4,096 cycles, which must contain at least 4,096 ones | 8,192 |
| 6 | RECENTRE | Centres rdac again on live data at d0, with the adapted tap live and dlev held | 6,000 |
| 7 | READAPT | Adapts the tap and dlev for 2,048 cycles in fine steps, which must contain at least 2,048 ones | 4,096 |
| 8 | CHECK | Seeds the checker and counts errors over 1,024 words (16,384 bits) | 1,100 |
| 9 | READY | The link checked with no errors | none |
| 10 | FAULT | See STATUS for the step and the reason | none |

The tap and dlev are held at zero until ADAPT starts, so the error-slicer
trims never absorb the starting dlev. A dead link sees no ones in ADAPT or
READAPT and times out there.

## rdac after adaptation

CAL_REPLICA runs with the tap at zero, so its two crossings see the whole
first post-cursor. When the ISI that the tap leaves is uneven (a large
pre-cursor against a negative second post-cursor, for example), the midpoint
of those crossings is not the centre of the eye that the DFE opens. With a
first post-cursor at 0.8 of the main on the typical model, the first pass ends
2.1 codes from that centre. RECENTRE therefore runs the same offset loop on
rdac with the adapted tap live, and READAPT then lets the tap and dlev follow
the new code. The LMS is frozen during RECENTRE, because the tap and dlev
would otherwise chase the rdac sweep.

## Offset loop

`offset_cal` serves rdac and the four slicer trims alike, in offset binary
with rails at 0 and 255. A higher code gives fewer ones at the selected
slicer. The loop looks for two crossings, the first code at which the ones
fraction is no longer above 13/16 and the first at which it is no longer above
3/16. Each crossing takes one measurement at code 0 and, when that is still
above the target, eight successive-approximation steps. A measurement waits 8
cycles after the code changes and then counts 127 cycles of the selected
slicer (1,016 decisions, exactly 8 periods of PRBS7 on one half-rate stream).

The loop keeps the midpoint of the two crossings, clipped to 255. A crossing
at or beyond a rail (0 or 256) is taken at the rail and marked in the clipped
bits of STATUS. A DAC whose two crossings both lie beyond a rail is flagged,
and the sequencer then stops in FAULT with the reason RANGE.

When one rdac crossing lies beyond a rail, the eye centre can lie on either
side of that rail, and the ones fraction at the rail does not tell which: in
an open eye it reads the data's own ones density (512 of 1,016) wherever the
centre is. The loop then holds rdac at that rail (code 255 for a 3/16
crossing at 256, code 0 for a 13/16 crossing at 0) and runs the same two
searches on d0's threshold DAC, starting from code 0, after which it restores
d0's trim and writes rdac's midpoint. rdac is flagged when the midpoint of
d0's two crossings lies beyond d0's trim on the rail's side (above it at code
255, below it at code 0), or when either of d0's crossings lies beyond a rail
of d0's DAC. Otherwise the eye centre lies inside the range and rdac keeps
the midpoint of its inside crossing and the rail, which lies within half the
clipped distance of the centre. The probe adds 18 measurements (about 2,430
cycles) to the pass, and a restart during the probe returns d0 to its trim.

The slicer trims run with their inputs shorted, where the ones fraction has
no open middle: it falls through 13/16 and 3/16 about 1.8 sigma of the
decision noise apart, 0.8 codes at typical (0.86 mV rms against 1.84 mV a
code in the model's parameters). A trim is therefore flagged only when both of
its crossings lie beyond a rail, and a trim with one crossing beyond a rail
keeps the clipped midpoint, about a code from the slicer's offset.

The slicers take `thr = code - 128`, and the error slicers take
`thr = code - 128 + dlev`, saturated to -128 and 127.

## Error threshold saturation

An error slicer trimmed t codes above midscale (a loop code of 128 + t)
follows dlev only up to 127 - t. Above that, its threshold is held at the rail
while dlev still moves. The logic reports this in STATUS bit 26, which is set
when `code - 128 + dlev` of e0 or e1 lies outside -128 to 127 at any cycle of
ADAPT, RECENTRE, READAPT, CHECK or READY. The bit is sticky. It stays set
through the rest of the bring-up, in FAULT and after `run` is cleared, and it
is cleared only when the next bring-up enters SETTLE, so a saturation that
adaptation passed through is still seen at READY. The bit does not fault the
link. When you see it at READY, one error slicer has compared against a lower
level than dlev, so dlev and the tap may have settled away from the values
that the channel needs.

## DFE adaptation

`dfe_lms` votes on bits decided as a one that have a zero after them and a
zero two bits before them. The dlev vote is +1 when the error slicer reads 1
and -1 otherwise. The tap vote is +1 when the error decision equals the
previous data decision and -1 otherwise. The votes are summed, and a code
steps by one when its sum reaches its limit, after which the sum restarts. The
limits are 32 (tap) and 16 (dlev) in the first half of ADAPT, for a fast
acquisition, and 128 and 64 in the second half and in READAPT, which keeps the
codes within about a code of their settled values. READAPT restarts the sums
and keeps the codes. The tap saturates at -63 and 63 and dlev at 0 and 127.

Note that dlev can reach the ones only while they lie less than 127 threshold
codes above the data threshold. Beyond that, dlev stays on its rail, and the
tap moves only while some voted ones still lie below the error threshold. The
tap can then stop short of the value that cancels the first post-cursor, or,
when every one lies above the error threshold, keep the channel mode's
starting value. The testbench says so for every case in which dlev ends on its
rail.

The two neighbouring bits are fixed because sign-sign LMS sets dlev at the
median of the ones. When a first pre-cursor or a second post-cursor is larger
than the post-cursor left by the tap, that cursor alone decides the error
sign, and the tap stops anywhere within about half of it. The last bit of each
word has its successor in the next word and casts no vote.

## PRBS7 check

`prbs7_check` seeds its x^7 + x^6 + 1 generator once from the first word of
CHECK and then compares every word with its own sequence. A word of zeros
counts as 16 errors, so a dead link can never read as error free.

## Ports

| Port | Direction | Function |
|---|---|---|
| ck200, ck100 | in | Logic clocks, ck100 aligned to every other ck200 rise |
| rst_n | in | Reset, active low, asserted asynchronously and released through the synchronisers |
| dq[7:0], eq[7:0] | in | Data and error words, q0 the earliest bit |
| reg_addr[3:0], reg_wdata[31:0], reg_we | in | Register write port, sampled on ck100 |
| reg_rdata[31:0] | out | Register read data, one cycle after the address |
| rdac[7:0] | out | rdac code |
| ctle[3:0] | out | CTLE code {rs1 rs0 cs1 cs0} |
| sgain[1:0] | out | Summer gain code to the slice's sgain1 and sgain0, 0 the lowest gain and 3 the highest |
| load[1:0] | out | Load code of the first CTLE stage, 0 the lowest gain and 3 the highest |
| divide[1:0] | out | TIA input-current divider code, 0 for the full transimpedance and 3 for the least |
| tap[6:0] | out | DFE tap, magnitude in [5:0], [6] set for a negative tap |
| zero | out | Shorts the summer inputs during CAL_SLICER |
| thr_d0, thr_e0, thr_d1, thr_e1 [7:0] | out | Slicer thresholds, two's complement |
| status[6:0] | out | State code [3:0], READY [4], FAULT [5], any DAC flagged [6] |

## Registers

| Address | Name | Access | Fields |
|---|---|---|---|
| 0 | CTRL | read, write | run [0], long fibre [1] (reset 0b10) |
| 1 | MODE_SHORT | read, write | CTLE code [3:0], starting tap [14:8] in sign and magnitude, starting dlev [22:16], summer gain [25:24], front-end load code [27:26], TIA divider [29:28] (reset 0, 6, 47, 2, 2, 2) |
| 2 | MODE_LONG | read, write | As MODE_SHORT (reset 5, 11, 32, 2, 2, 1) |
| 3 | STATUS | read | State code [3:0], READY [4], FAULT [5], state code of the failed step [9:6], fault reason [11:10], fault DAC [14:12], flags [20:16], clipped [25:21], error threshold saturated [26] |
| 4 | CODES | read | rdac [7:0], CTLE [11:8], summer gain [13:12], front-end load code [15:14], tap pins [22:16], dlev [29:23], TIA divider [31:30] |
| 5 | TRIMS | read | Loop codes of d0 [7:0], d1 [15:8], e0 [23:16], e1 [31:24] |
| 6 | PRBS | read | Error count [15:0], seeded [16] |
| 7 | THRESHOLDS | read | thr_d0 [7:0], thr_e0 [15:8], thr_d1 [23:16], thr_e1 [31:24] |

The reset values of MODE_SHORT and MODE_LONG are the channel modes that the
model gives at the typical corner (`model/params/typical.toml`). The summer
gain, load and divider codes after reset are the parameters `SHORT_GAIN`,
`LONG_GAIN`, `SHORT_LOAD`, `LONG_LOAD`, `SHORT_DIVIDE` and `LONG_DIVIDE` at
the top of `regs.sv`, which is the only place that you change them. The
testbench loads each corner's own modes before it sets `run`.

A write to CTRL, MODE_SHORT or MODE_LONG that changes the selected channel
mode while `run` is set restarts bring-up from SETTLE (see Bring-up). State
codes are those of the bring-up table. The fault reason is 1 for a
time-out, 2 for a DAC out of range (in CAL_SLICER, CAL_REPLICA or RECENTRE)
and 3 for PRBS errors in CHECK. The DAC index in the fault, flag and clipped fields is 0 for
rdac, then d0, d1, e0 and e1. Other addresses read as zero.

## Testbench

The cocotb testbench in `tb/` runs this logic in Icarus around the bit-level
model (`model/bitlevel.py`). You run the whole bench with
`python3 tb/run_logic.py`, which reads `model/params/<corner>.toml` for the
typical, slow and fast corners, prints each case with PASS or MISS, and ends
with the failure count, the case count and the number of outputs left unknown
after reset. It exits non-zero only when something could not run.

The bench takes each fibre's summer gain, TIA divider and load code from the
`gain`, `divide` and `load` keys of its section in the parameter file, and a
file without one of them is an error. In every case the bench checks that
`ctle`, `sgain`, `load` and `divide` carry the codes of the mode in use from
the end of MODE until READY or FAULT, that the pins and the CODES register
agree with that mode, and that STATUS bit 26 matches its own watch of trim plus
dlev at e0 and e1 from ADAPT on.

Two cases at slow put +60 mV of offset on e0 and -60 mV on e1 of the long
fibre at 200 uA pp. e1 is then trimmed about 32 codes above midscale and
follows dlev only to about 95 codes. The first case starts from the mode's own
dlev and must reach READY with no PRBS errors, every trim within a code of
minus its offset, the saturation bit clear and dlev off its rails. The second
starts ADAPT from a dlev of 120 and must set the saturation bit.

The channel-mode cases train one fibre, then change the fibre bit with `run`
still set (at READY, during CAL_SLICER and during CAL_REPLICA) and swap the
model's light on the same clock edge. They must retrain to READY on the new
mode's CTLE code, summer gain, load code, divider, starting tap and dlev, with
the trims back within a code. Three more cases rewrite the long mode at READY,
with a starting tap of zero, a summer gain of 3 and a load code of 1, and must
restart from SETTLE and apply the new field.

`python3 tb/plot_training.py` trains each fibre at typical as the bench's
ordinary cases do, with a trace of the state, the codes and the ones fraction
at d0 every 32 cycles, and plots both into `doc/training_trace.png`.

To get the codes for one corner and fibre, run
`python3 tb/train.py --params model/params/slow.toml --fibre long --out codes.toml`.
It writes the codes under the names that the lane reads, with `divide` and
`load` beside `gain`, and exits non-zero when the logic ends in FAULT.
