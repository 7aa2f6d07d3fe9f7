# Noise bench logs

These are excerpts of the three logs that `python3 -m blellip.noise` left in its run folder under
`signoff sim signoff/blellip.toml noise --corner tt` (extracted core, schematic OTA, bias and anti-aliasing
filter). Only the lines that the bench reads were kept: the solver line, the printed figures, and the noise
totals between their marker lines, with one transistor's total left in to show that such lines are passed over.
