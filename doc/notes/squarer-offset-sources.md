# Squarer output offset: the follower bias sources dominate (open)

**Run.** `signoff sim benches/design/squarer.toml sq_pw --corner tt --samples 30` on the cells of
commit c188a08 (sw_square_n with the low-Vt core at w = 1.25 um, l = 20 um). The offset at
mid-range (imid_na: IOUT at x = +50 mV less the fit's A2n*x^2/RF) has a sigma of 14.2 nA
against 9 nA. Of that, 4.5 nA follows the V-to-I's own input offset (the RX voltage's offset,
about 3.7 mV sigma, through 2*A2n*x/RF); the other 14.5 nA does not.

**Cause.** A 1-sigma Vt shift of each device in turn (the kit's mismatch coefficients over
sqrt(W*L), one operating point each at x = +50 mV, tt, 27 C) moves IOUT most through the
follower bias sources: the Ib2 pfets XPA0 / XPC0 (w = 2, l = 1: 4.1 mV, 6.8 and 7.7 nA) and the
Ib nfets XNIA / XNIB (w = 2, l = 2: 1.7 mV, 4.7 and 5.1 nA). The shunt takes Ib2 - Ib - Ix, so
any A-B difference of Ib2 - Ib is an offset of Ix itself. The folds XFB0 / XFB1 (2.2 nA each)
come next; every other device is below 1.7 nA. Root-sum-square of all: 13.6 nA, as the
30 samples. sw_square_p at tt likewise: 11.1 nA, the same four devices first (5.6, 6.4, 3.5,
3.7 nA), then its followers XM1A / XM1B (2.9 mV, 2.4 and 2.6 nA).

**Try that missed.** XPA0 / XPC0 as long pfets (w = 20, l = 10) on the existing BIAS diode
(w = 2, l = 1 units): the long unit's threshold is far above the short diode's, Ib2 fell below
Ib, the shunts went off (DA 0.05 V) and Ix/(x/RX) fell to 0.40 (sq_pw, tt) and 0.44 (sq_nw, tt).

**Fix made.** Each side's Ib2 as two long units w = 20, l = 10 mirrored from their own long
diode XPR0 (fed 0.625 uA by an nfet copy XNR of NB): the long-to-short ratio error is then
common to both sides. XNB0, XNB1, XNIA, XNIB at w = 8, l = 8 (0.42 mV); folds at w = 16,
l = 8 (l = 16 later, doc/notes/squarer-systematic-offset.md).

**Measured** with the cells of this branch's last commit (regular core w=1 l=16, folds w=16
l=16): `signoff sim benches/design/squarer.toml sq_pw --corner tt --samples 30`: imid_na sigma
5.4 nA (sw_square_n); sq_nw likewise: 4.5 nA (sw_square_p). At x = 0 the output cannot go
negative, so ioff_na (sigma 2.7 nA) understates the spread; imid_na is the figure.
