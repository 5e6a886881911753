# edge_charge, attempt 2

Change: K and S parked at VMID through two series HV NMOS while their switches are open.

Run: settling bench, tt, schematic (design notes, "Outputs pulled to the rails during the pre-enable clock").

Result: anodic rise 380 ns and edge charge -0.107%, worse than attempt 1, since the mirrors' inner nodes then start far from their operating points. Taken out. Not met.
