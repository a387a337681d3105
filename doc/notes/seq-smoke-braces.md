# Smoke deck: a brace expression in a B-source loses its parentheses

**Failure.** In the tester smoke deck the stand-in DAC read -0.334 V with every cap at VCM, so
the bisections ran to the window's edges.

**Cause.** `{256 + e9}*(v(a)-v(b))` in a B-source evaluates as `256 + e9*(v(a)-v(b))`:
ngspice puts the brace expression into the B-source expression without parentheses
(`{256 + e9}*2` gives 257, not 513).

**Fix.** `(256 + {e9})*(...)`: a brace expression inside a B-source is parenthesised in the
deck, or is a single product.

**Run.** The tester smoke deck: words 255/-256 before, 4, 12, 12, 12 after.
