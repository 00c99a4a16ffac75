# Squarer netlist: a core node shorted to the RN chain by case

**Failure.** First operating point of sw_square_n (tt, 27 C): the reference stack's lower
node sat at 0.29 V with 0.1 nA in its diode while the upper device carried 0.55 uA.

**Cause.** The node was named N3 and the RN resistor chain used n1 .. n10: SPICE node
names are case-insensitive, so N3 was a tap of RN and the reference current left through
the resistor.

**Fix.** Core node renamed NR; resistor chains use rt*, rb*, rn*. Instance names are
checked for duplicates (`awk '/^X/{print $1}' cell | sort | uniq -d`) after each edit.
