# Setup miss on the CAL decision path

**Seen.** The flow run of the earlier RTL (3,046 cells) ended with −94 ps of setup slack at the slow corner. Every failing endpoint was a trim or settled-mark flip-flop, behind about 1.3 ns of logic: the last beat period times 17 for the equal band, the subtraction of the mean error, the three-way compare, the step select and the trim adder with its saturation.

**Cause.** The whole decision for one stage ran in one clk_cal cycle. Once that path was cut, a synthesis-only timing check showed two more of the same kind at −103 ps and −99 ps: the eight-trim adder tree feeding the mean hold straight into the trim adder, and the counter port feeding the 17-bit error accumulator through its operand select.

**Fix.** The equal band is a register, every stage decides in two cycles (compare, then move), the trim sum is registered and the mean hold waits a cycle for it, the count lands in a register before it is added, and each stored error joins the sum a cycle later. No decision changed, and the logic bench passed on both simulators. Flow run 1 after the fix gave +84.8 ps of setup slack and +16.5 ps of hold slack with no DRC or antenna violation. That run still showed one thin path, the lock and vwin sample counts added to the current sample by a ripple adder in front of the band decision (−49.7 ps before the flow's repair after global routing, +1.9 ps after), so the counts are now compared without the adder. The next flow run (flow run 2, which also carries the measured-LSB band) gave +117.9 ps of setup slack and +16.2 ps of hold slack with no violation.
