# lockdet flops sampled well after the l8 edge

**Seen.** In the first lockdet the sign flop changed from early to late only when l8 came 12 to 16 ps after ph0, and the lock window ran from -2 to +30 ps instead of about plus and minus T/16 (4 GHz, tt, schematic, build/lockdet/wip/sweep.py with l8 stepped in 4 ps steps). Once the clock was delayed to centre that, order0 read 1 at zero offset, where it must read 0 with T/8 of margin.

**Cause.** The reference reached its flops through two gates and then had to cross the master latch before the clock closed it, so the flops decided about 14 ps after the clock edge. The order flops had a single inverter in front, so they sampled l3 and l5 about 27 ps later than the reference once the clock had been delayed.

**Fix.** Each clock path got two more inverters with 0.15 fF on the first, and l3 and l5 now enter through the same stacked inverter and inverter as ph0. The same sweep gave the sign change between -2 and 0 ps and the lock window from about -14 to +17 ps. The DR-3 run of benches/lockdet_bench.py at tt then decoded every case right.
