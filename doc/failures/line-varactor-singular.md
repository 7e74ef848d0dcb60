# MOS varactor trim loads stop the operating point

The first trim used MOS varactors between the stage output and the trim bit, with
drain and source tied together. The operating point of a four-stage chain at tt
printed "singular matrix" at the internal nodes of these devices (for example
`n.xs2.n_v3p#t`), in both varactor orientations and with the body tied either way.
Gmin stepping recovered, but the runner rejects any singular-matrix warning, and
the delay against code was not even monotonic (code 31 faster than code 16).

Cause: a device with drain and source on one net carries no current, and the first
Newton step from the all-zero guess finds no pivot for its internal nodes. The
nonlinear cap also moved rise and fall delays in opposite directions.

Fix: the trim caps are now plain capacitors to a node that either follows the output
(bit clear) or is held at vss (bit set). Every node is driven, and the step is
linear. Seen in the stage chain runs at tt, 25 C, during the first sizing pass.
