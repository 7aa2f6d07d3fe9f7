# Model bench logs

These are the ngspice logs of the model bench's block decks at tt, written by
`signoff sim signoff/blellip.toml model --corner tt` with the extracted core, on the working tree that first
added the model bench (base commit 6fe37c5). The bench tests read them in place of a simulation.

`charges_k3.log` is the charges bench's log from `signoff sim signoff/blellip.toml model --corner tt` on the same
drawn core, once the bench printed the three figures of K3 that the model needs since it carries the held output:
K3 from an input step in phi1 (`k3p_ff`, `k3n_ff`), INT2's charge over the period after a step in mid-phi2
(`k3p_period_ff`, `k3n_period_ff`) and the charge that such a step puts into INT2 before PHI2 falls
(`k3p_phi2_ff`, `k3n_phi2_ff`). `charges.log` is the earlier bench's, which lacks them.

`skew.log` is the skew bench's log from `signoff sim signoff/blellip.toml skew --corner tt` on the extracted core of
commit cc9baf7, the deck that the model bench also runs for K1's and K3's sampling instants. Its post script gave
K1 at -2.473 and -2.481 ns and K3 at -5.126 and -5.070 ns after the clock's rising edge.
