# DCO tuning script: one fine word made a scalar

The first ten-cycle run failed in its DCO fit with "indexing a scalar (fine_words)". The fit asks the tuning script for one fine word at a time while it looks for the coarse code, and ngspice's `compose` makes a scalar of a single value, which the deck's loop then indexes. The script now lists a single word twice and returns the first result.

The search no longer goes through that deck loop: it keeps one ngspice session open and sets each code and word by `alter`, so a single word needs no second copy (Shorter block fits, The DCO). `scripts/dco_tune.py` still builds the batch deck for its own runs.
