# A return used vwin counts from before CAL

**Seen.** With the last 64-sample hi and lo counts of the lock monitor latched at a loss, the ff model set of this round (/work/params/ff, `cd benches && python3 model.py --corner ff --params /work/params/ff`) still relocked seed 9 at 3.2 GHz in 2.55 µs against 2 µs. A trace of the twin on the same set showed the return trying band 2 first with counts of 0 and 0, failing its lock check and locking in band 3 a round later.

**Cause.** The monitor counts only in CHECK and while the lock flag is set. BAND had accepted band 2 unflagged with every trim at 16, and CAL then moved vctrl from inside the window to 0.102 V, under vwin_lo at 0.110 V. The model bench loses the reference right after calibrated is set, before the monitor has finished a window in LOCKED, so the latched counts were the ones from the start-up's CHECK.

**Fix.** A separate window counter counts vwin_hi and vwin_lo in 64-sample windows whenever pd_en is high and keeps the counts of its last whole window, in brume_ctrl and in the twin's front end (so model.loop's batched waits run it too). The same trace now reads 0 and 64 at the loss, tries band 3 first and relocks in 1.67 µs, and the relock into band 3 requests CAL.
