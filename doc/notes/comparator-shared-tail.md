# One tail for both comparator input pairs

With the signal pair and the reference pair on one tail, a comparator near its threshold has its two
high inputs (for example v2p and tap 13 at about 1.24 V) on one side each, and its two low inputs (about
0.56 V) at a gate voltage close to the tail node. Only the high devices conducted, so the decision became
the sign of v2p minus the high tap. Any common-mode shift of v2, from its feedback error or from the
strobe's kickback, then moved the threshold one for one.

Each pair now has its own tail: pair a compares vp with rp, pair b compares rn with vn. Near a threshold both
pairs see two inputs at one common mode, both conduct, and a common-mode shift of v2 enters the two pairs
with opposite signs.
