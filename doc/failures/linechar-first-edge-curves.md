# The model's delay curves came from one edge through a quiet chain

**Seen.** The stage characteriser took every delay the model reads from a first edge: the vctrl walk sends one edge through a chain at rest, and the lanes runs took the first edges after the nodes were released. Clocked, the line runs at another delay, so the model's lock vctrl sat 6 to 9 ps of line delay away from where the transistor line reaches a period, and at ff half of the replayed seeds could not be brought to a period in the model's band (replay-ff-band1-short.md).

**Cause.** A starved stage needs most of its half period to recharge its starved node, and every stage kicks the shared nb and pb as it switches. Both depend on how many edges are in flight. At tt the clocked chain's stage 3 runs 5.9 % slower than the walk at vwin_lo in band 0 and within 0.5 % at vwin_hi (chain_ratio in stage.json), and the whole clocked line with its lanes at the 4 GHz lock point (band 0, 0.2013 V) takes 242.58 ps where the chain-corrected curve gives 250 ps (line_factor 0.9705).

**Fix.** The walk keeps only the shape of each curve. Each band is scaled to stage 3 of a clocked chain at both vwin thresholds (linear in vctrl between them), and then every band by the one factor that puts the lock band on the clocked line's rising ph0-to-l8 delay. The factor is measured in the lock band only and carried over to the others, which stage.json says under delay_method. The far-tap offsets, the line shape, the mismatch seeds and the every-code trim deck all come from the line clocked at 4 GHz, and the seeds start from a snapshot of the nominal line after four periods.

**Now.** Figures from `signoff sim signoff/brume.toml model --corner tt` on this branch. The snapshot was checked by hand at tt (band 0, 0.1865 V). The nominal line one period after the snapshot gave spacings within 0.04 ps of the snapshot run's own, and seed 1 came within 0.05 ps of a run clocked four periods from rest.
