# Model bench logs

These are the ngspice logs of the model bench's block decks at tt, written by
`signoff sim signoff/blellip.toml model --corner tt` with the extracted core, on the working tree that first
added the model bench (base commit 6fe37c5). The bench tests read them in place of a simulation.
