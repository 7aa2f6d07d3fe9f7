# Interface record cases

`run.sp` is the head of the supply bench's run deck from `signoff sim signoff/blellip.toml supply --corner slow_cold`,
cut after the line that includes the cells, with one line of the bench's body after it. The interface script takes
the models and corner lines above that include as the header of its own decks.

`garbled/input.txt` is an input record whose last line holds an unreadable number.
