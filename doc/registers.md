# wtr_ctrl registers

The control logic has an APB slave with six-bit byte addresses and 32-bit words. Every transfer
completes in its access phase (`pready` is always high). A write of a value out of range, a write
to a read-only register and any access to an address not listed below answer `pslverr` and change
nothing. Bits not listed read as zero and must be written as zero.

After reset the logic is disabled and holds `clk_out` on the reference. You program NDIV (and BAND
for band-hold), then set `enable` in CTRL.

## Map

| address | register | access |
|---|---|---|
| 0x00 | CTRL | read, write |
| 0x04 | NDIV | read, write |
| 0x08 | STATUS | read |
| 0x0C | BAND | read, write |
| 0x10 | ICPTAB0 | read |
| 0x14 | ICPTAB1 | read |
| 0x18 | COUNT | read |
| 0x1C | ICPTAB2 | read |
| 0x20 | ICPTAB3 | read |

## CTRL (0x00)

| bits | field | reset | meaning |
|---|---|---|---|
| 0 | enable | 0 | 1 starts a cold lock, 0 stops the macro and selects the reference |
| 2:1 | mode | 0 | 0 normal, 1 band-hold, 2 reference bypass; 3 is refused |
| 3 | restart | 0 | writing 1 starts a cold lock; reads 0 |
| 4 | clear | 0 | writing 1 clears the sticky loss of lock and the slip count; reads 0 |

## NDIV (0x04)

| bits | field | reset | meaning |
|---|---|---|---|
| 4:0 | n | 16 | division ratio, 10 to 16; any other word is refused. A write while enabled starts a new search |

## STATUS (0x08)

| bits | field | reset | meaning |
|---|---|---|---|
| 3:0 | state | 0 | 0 RESET, 1 BIAS, 2 SEARCH, 3 CLOSE, 4 ACQUIRE, 5 LOCKED, 6 CAL_FAIL, 7 RESTART, 8 BYPASS |
| 4 | lock | 0 | running count error of zero over four windows of 32 cycles |
| 5 | lol | 0 | sticky loss of lock |
| 6 | cal_fail | 0 | calibration failed |
| 8:7 | end | 0 | end that failed: 1 code 0 (target above the fastest band), 2 code 15 (target below the slowest), 0 neither |
| 12:9 | slips | 0 | held count errors of one in lock, saturating at 15; a second slip of the same sign within 16 windows is a loss of lock, counted as a failed attempt (a new search, or CAL_FAIL after the second) |
| 16:13 | band_a | 8 | band code of ring A |
| 20:17 | band_b | 8 | band code of ring B |
| 24:21 | icp | 0 | pump current code |
| 25 | window_high | 0 | last window sample: a control above the window |
| 26 | window_low | 0 | last window sample: a control below the window |
| 27 | at_end | 0 | drift tracking holds an end code against the window flag |
| 28 | upper | 0 | pump column: 1 once four samples of the mid comparator have found vctrl_a above 0.545 vdd, 0 once four have found it below |

## BAND (0x0C)

| bits | field | reset | meaning |
|---|---|---|---|
| 3:0 | band_a | 8 | code of ring A in band-hold |
| 7:4 | band_b | 8 | code of ring B in band-hold; a pair more than one code apart is refused |

Entering band-hold through CTRL while the loop is closed (ACQUIRE or LOCKED) copies the present
codes into BAND, so the ring does not move. Entered from reset, from a search or from bypass,
band-hold takes BAND as written. A BAND write in band-hold while the loop is closed raises bypass,
clears lock and the running count in the same cycle, and goes through CLOSE with the PFD off; the
codes change only after the handover to the reference, and the loop then re-acquires on them.

## ICPTAB0 (0x10) to ICPTAB3 (0x20)

| bits | field | reset | meaning |
|---|---|---|---|
| 4k+3:4k | code k (ICPTAB0, ICPTAB2), code k+8 (ICPTAB1, ICPTAB3) | table | pump current code for band code k from `rtl/wtr_icptab.svh`: the lower column (ICPTAB) in ICPTAB0 and ICPTAB1, the upper column (ICPTAB_UPPER) in ICPTAB2 and ICPTAB3 |

## COUNT (0x18)

| bits | field | reset | meaning |
|---|---|---|---|
| 7:0 | count | 0 | div_clk edges over 64 reference cycles in the latest search step, or at the code that the search kept (64 is on target) |
| 11:8 | code | 0 | band code of that count |
| 16:12 | error | 0 | running count error of the lock detector, two's complement |
