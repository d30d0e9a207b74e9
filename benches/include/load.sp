* channel filter input
clp outp 0 1p
cln outn 0 1p
rlf outp outn 20k
