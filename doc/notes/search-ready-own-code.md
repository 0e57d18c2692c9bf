# Search bench: READY and the own trip code

## 1. Design

The search bench ramps the supply over 10 us with the reference following
it, so lt_start holds READY low for 13 to 15 us after VDD passes 90 %. A
start is sampled at 14.5 us, while READY is still low, and must be refused.
The search proper is started at 32.5 us, which leaves room for READY at the
20 us start-up limit and for the two synchroniser cycles of lt_ctrl. The
figure early_search is 1 when the code leaves 0 (the first trial of a search
is 32) or done rises before that second start. The bench stops with an error
when READY is already high at the first start, comes too late for the
second, or falls again.

After the search the part is put in normal mode with hysteresis on, and the
result plus 2 down to the result less 2 (clipped to 0 and 63) is held, one
code a slot of 13 us. In each slot SENSE is first 60 mV below the test value,
where TRIP must be low, and then ramps up to it over 6 us. The own rising
trip code is the highest held code at which TRIP rose. It is -1 when no code
tripped and code 0 was among those held. The bench stops with an error when
a code below one that tripped did not trip, when the highest held code
tripped (the own code lies above the window), or when no code tripped and
code 0 was not held.

## 2. Failure at 4 mV

The earlier bench stepped the code down one code every 3 us and took the
first code at which TRIP rose. At SENSE = 4 mV the search returns 0, no
code trips because code 0's rising trip point lies near 5 mV, and the bench
ended with "no rising trip code found" and no figure. The held-code window
above fixes it, because a window that reaches code 0 without a trip is a
valid answer of -1. The row search_low holds it at 4 mV.

## 3. Results

The following figures are from `signoff sim signoff/laddertrip.toml search
--corner C --at vsense=V`, with lt_core extracted and the other cells on the
schematic.

| Corner  | SENSE  | Result | Own code | code_error | done_us | early_search | READY rises |
|---------|--------|--------|----------|------------|---------|--------------|-------------|
| tt      | 100 mV | 12     | 11       | 1          | 8.007   | 0            | 23.6 us     |
| tt      | 250 mV | 31     | 31       | 0          | 8.007   | 0            | 23.6 us     |
| tt      | 400 mV | 50     | 50       | 0          | 8.007   | 0            | 23.6 us     |
| tt      | 4 mV   | 0      | -1       | 1          | 8.007   | 0            | 23.6 us     |
| ss_cold | 4 mV   | 0      | -1       | 1          | 8.007   | 0            | 23.1 us     |
| ff_hot  | 4 mV   | 0      | -1       | 1          | 8.007   | 0            | 21.9 us     |

READY was at most 0.22 V (ff_hot) when the early start was sampled.

## 4. Case that must fail

A copy of the project with tests/faults/ctrl_ready_ignored.patch applied
(lt_ctrl ignores READY) was run with the same command at tt and 250 mV. The
early start ran a search on the held TRIP: code and done rose before the
second start, early_search was 1 and the row search_refused was missed. The
second search still returned 31 against an own code of 31, so only the new
row catches this fault.
