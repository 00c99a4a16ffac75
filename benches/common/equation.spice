* The reference equation at this corner's own Vt shift, for measurement only (the
* behavioural sources load nothing of the IP). x and y come from the sensor-unit
* replicas and the references before their 1 kOhm (nodes VTN0S, VTP0S); the targets are the
* equation clipped to the output ranges (-0.5..0.4 V and 1.0..1.55 V), since where
* the equation lies outside a range the row asks how far the well stops short of its edge.
* model/target.py is the same rule in Python; tests/test_target.py holds this file to it.
Bxn XN 0 V = v(REPN) - v(VTN0S)
Byp YP 0 V = v(VTP0S) - v(REPP)
Beqn EQN 0 V = {a1n}*v(XN) - {a2n}*v(XN)*v(XN)
Beqp EQP 0 V = {vddl} - ({a1p}*v(YP) - {a2p}*v(YP)*v(YP))
* Beyond its vertex (x = A1/(2*A2), a forward bias of 2*phiF) the law has no meaning:
* there it asks for more forward bias than any range gives, so the target is the forward edge.
Btgn TGN 0 V = v(XN) > {a1n/(2*a2n)} ? 0.4 : min(max(v(EQN), -0.5), 0.4)
Btgp TGP 0 V = v(YP) > {a1p/(2*a2p)} ? 1.0 : min(max(v(EQP), 1.0), 1.55)
