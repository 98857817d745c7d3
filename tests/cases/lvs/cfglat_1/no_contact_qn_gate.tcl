# The only contact from Q_N's li1 to the XN1/XP1 gate (poly contact on gate g2) removed:
# the poly stays, the licon goes. LVS must see the gate net split from Q_N.
mz::rect poly 0.875 1.905 1.045 2.075
box 0.875um 1.905um 1.045um 2.075um
erase polycont
paint poly
