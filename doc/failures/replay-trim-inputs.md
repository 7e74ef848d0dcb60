# Replay bench looked for trim input nodes the line no longer has

The replay bench at ff (`signoff sim signoff/brume.toml replay --corner ff`) stopped
after the model's codes with "the nominal operating point has no node d1_0, d1_1,
d1_2, d1_3". The bench wrote each run's starting state over the nominal power-up
state, trim inputs included, but the line decks now wire every trim input to one of
two shared drivers (dset and dclear), so those nodes are gone.

Fix: the starting state writes only the trim latches (storage node, q and qb) and the
bias, and the test's nominal state holds the two shared drivers instead of the
inputs. The next ff run got through every seed.
