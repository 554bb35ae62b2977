# capbank: node A coupled to node B crossed

Case: with the CX fix in place the ratio rows were met, but driving node A differentially with node B held gave cab_ff = -27.7 fF in the ratio bench, a crossed capacitor that the schematic does not have and that feeds node A into node B beside G_fwd.

Cause: every column had its plus track on the left and every unit alternated against its horizontal neighbours, so at each CA-CB column edge the minus wire of one node faced the plus wire of the other, in metal5 and in the metal3 plates alike.

Fix: most units of CB columns 1, 7, 10 and 16 take the polarity of the CA unit beside them, and columns 1 and 16 also carry their plus track on the right. cab_ff is now -4.6 fF, with the ratio rows unchanged within 0.01%.
