# sw_square_n: low-Vt followers fix the V-to-I at ss, -40 C; a dead band and the ff, 125 C low end remain (open)

**Runs.** Scratch DC sweep of x from -0.45 to +0.45 V, each cell at its channel's own
common mode, IOUT held at 0.45 V, RX as in sw_net_pw (the round-2 bench, run again with
six points: tt 27 C INP 0.60 V; tt 125 C 0.52 V; ss -40 C 1.71 V at 0.57 and 0.79 V;
ff 125 C 1.89 V at 0.48 and 0.40 V). Installed cell: Ix/(x/RX) 0.32 to 0.98 at ss.

**Failure 1** (follower pfet_01v8_lvt w=4 l=1, self-cascode pfet_01v8_lvt w=16 l=0.35,
shunt and copies nfet_01v8_lvt w=4 l=2): Ix/(x/RX) 0.992 to 0.994 at ss, but the term
is 0.0002 to 0.95 of the design equation there (a dead band: the offset at x = 0 is negative,
clipped to 0 nA), and at ff, 125 C Ix/(x/RX) falls to 0.69 (INP 0.40 V) at x = +0.11 V.

**Cause.** (a) ff low end: the pfet follower's VSG moves 0.45 V over the corners
(lvt w=8 l=0.35 at 0.625 uA: 0.26 / 0.48 / 0.04 V at tt 27 / ss -40 / ff 125 C) while the
shunt's VGS moves 0.13 V (0.52 / 0.58 / 0.45 V); at ff the self-cascode's source sits at
INM + 0.02 V, below the shunt gate DA, and the follower leaves saturation for INM < 0.5 V.
Without the self-cascode the follower gain drops to 0.97 (DIBL, run nB). (b) ss dead band:
the shunt copies and pfet folds inject a common-mode current into both core halves
(doc/notes/squarer-fold-common-mode.md); at ss, -40 C it is negative and larger than the
offset the cell had.

**Fix tried** (scratch variant nD; not installed): follower lvt w=2 l=1 with self-cascode lvt
w=4 l=0.5 (VSG 0.13 V lower at every corner), shunt and copies nfet_01v8_lvt in units of
w=8 l=2 (shunt 2 units, VGS about 0.1 V lower), and a replica injection into the reference
node NR (one unit of each shunt side sunk from NR and folded back into it through a third
fold), so that M3 and its copies carry the same common-mode error as the halves. Result:
offset at x = 0 of +8.1 / +8.3 / +6.9..7.0 / +9.1 nA (tt 27 / tt 125 / ss -40 / ff 125 C),
term 0.97..1.30 / 1.03..1.37 / 0.93..1.30 / 0.93..1.42 of the equation (high at small x from
that offset), Ix/(x/RX) 0.98 to 0.99 except 0.90 at ff with INP 0.40 V, no fold-back. The
dead band at ss is gone, but tt 27 C is worse than the installed cell (1.7 nA, term 0.94..0.98),
so the installed cell stays. Still to do: trace the remaining +7 to +9 nA (it hardly moves with
corner) and the ff low end.
