# Controller twin ran one binary pass more than the RTL

**Seen.** The twin's constants had drifted from brume_ctrl's parameters. It ran
five binary passes (steps 8, 4, 2, 1, 1 at M = 16) where the RTL runs four
(BINARY_PASSES = 4, steps 8, 4, 2, 1), and it also used 16 and 96 cycles of
`pre` and settling (RTL 32 and 256), stopped fine steering on 900 to 1,533
(RTL 902 to 1,528) and gave err after 160 fine steps (RTL 96). The model bench
therefore showed a calibration the RTL does not have. With the first round's
tt parameters (build/model/tt/params, characterised 10:24 to 10:30), seeds 1
and 2 calibrated at 4 and 3.2 GHz with the twin's old constants (model bench,
10:30) and ended in err at both with the RTL's (a two-seed run into
build/model/smoke).

**Cause.** The extra binary step of 1 left a stage one code nearer its target
before the bang-bang passes. With a 0.127 ps trim step and about 0.7 ps of noise
on a 16-window decision, a stage can leave the binary passes several codes off,
and every missing step becomes a bang-bang pass without a hold or a reversal.

**Fix.** The twin's Config defaults are now the RTL's parameters, and the model
bench runs them. Other constants can only be changed in a standalone what-if
run (`--what-if`), which is written to build/model/whatif/ and says that it is
not the product controller. The twin still differs from the RTL in the beat
de-bounce and in how vwin flags are counted (model/README.md lists both).

**Now.** The twin is a cycle-true copy of brume_ctrl, register by register, including the synchronisers and the beat filter, and the logic bench runs it beside the RTL in every case. The differences listed above are gone.
