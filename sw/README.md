# Bring-up code

The bring-up code powers up the loop over the logic's register bus, waits for lock and reports the outcome. It is plain C, built with g++ into build/sw/libwanstep_bringup.so by `make sw`, and it reaches the bus only through the read and write functions that its caller passes in. The same code therefore runs against the cocotb bench, through the ctypes wrapper in sw/bringup.py, and against real hardware.

## Registers

The bus is synchronous to ref_clk, with 2 address bits and 8 data bits.

| Register | Address | Bits | Reset | Access |
|---|---|---|---|---|
| CTRL | 0x0 | 0 enable, 1 inj_en, 2 bank_override | 0x02 | read and write |
| RATIO | 0x1 | 3:0 counter code (a code below 3 is stored as 3) | 12 | read and write |
| BANK | 0x2 | 4:0 override code on write, the code in use on read | 16 | write sets the override |
| STATUS | 0x3 | 0 lock, 1 loss, 2 cal_fail, 6:4 state | 0x00 | read, write 1 to bit 1 clears loss |

The state field reads 0 (RESET), 1 (SEARCH), 2 (ACQUIRE), 3 (HANDOVER), 4 (TRACK) or 5 (FAIL). Bits 3 and 7 of STATUS always read 0. RATIO and BANK writes take effect at the next pass through RESET.

## Sequence

`wanstep_bringup(read, write, context, ratio, bank, poll_limit, &outcome)` does the following:

- It writes CTRL with enable cleared and inj_en set, then reads STATUS until the state is RESET and lock is clear, at most 16 reads.
- It writes RATIO and reads it back when a ratio is given, and writes BANK when an override code is given.
- It clears a stale loss flag by writing 0x02 to STATUS.
- It writes CTRL with enable and inj_en set (and bank_override with an override code) and reads CTRL back.
- It reads STATUS up to poll_limit times and stops at the first read with lock (locked) or cal_fail (cal_fail) set.
- It reads BANK for the code in use.

The bound is a count of reads and never a time, because the bus speed depends on the host. The default limit `wanstep_poll_limit()` is 4000 reads. In the cocotb bench a read takes one reference cycle, so the limit is 40 us at 100 MHz.

| Result | Code | Meaning |
|---|---|---|
| locked | 0 | lock was read within the limit |
| cal_fail | 1 | the sequencer ran past an extreme bank code and stopped in FAIL |
| timeout | 2 | neither flag within the limit, or RESET not reached within 16 reads |
| bus_error | 3 | a callback returned nonzero, a readback differed, a reserved bit was set or a value exceeded 8 bits |
| bad_argument | 4 | ratio outside 3 to 15, bank outside 0 to 31, a poll limit of 0 or a null pointer |

The outcome holds the result, the last STATUS value and its state field, the BANK read back and the number of STATUS reads in the poll. Pass `WANSTEP_KEEP` (-1) as ratio to leave RATIO as it is and as bank to let the search choose the code. The loss bit in the last STATUS value shows a slip during the bring-up itself.

## Python wrapper

`bringup.bring_up(read, write, ratio=None, bank=None, polls=None)` takes `read(address) -> data` and `write(address, data)`. An exception in a callback ends the bring-up and comes back as the cause of a `BusError`, as does a failed readback. Arguments out of range raise `ValueError`. In a cocotb test the bench's coroutines are wrapped with `cocotb.task.resume` and the call itself with `cocotb.task.bridge`, so the C code runs on its own thread while the simulator advances.

## Tests

tests/test_bringup.py runs the library against a register model in Python (lock, cal_fail, a timeout at exactly the limit, swapped and undecoded addresses, garbled reads) and, through the cocotb bench in Icarus around the tt fit of the model (tests/cases/model_tt.json), at two references:

| Case | Reference | Result | Bank | Polls |
|---|---|---|---|---|
| bringup_locked_100mhz | 100 MHz | locked, state TRACK | 17 | 1441 |
| bringup_cal_fail_85mhz | 85 MHz | cal_fail, state FAIL | 31 | 1470 |

The figures come from a run of tests/test_bringup.py (the RTL around the model). Both cases together took about 5 s of wall time and 7 s of CPU.
