# capbank: CX/(CB + CXd) 3.7% low on the first drawn bank

Case: the first drawn bank had full metal4 sheets on the top plates, the CX bottom plates on a metal4 wire between the two centre columns, and CA and CB columns interleaved with the plus track on the left of every column. `signoff sim signoff/capbank.toml ratios --corner tt` gave zero_error_pct = -3.69% against the 1% row (q_error_pct +0.32%).

Cause: Magic's extraction has no capacitance rules for the MIM layer, so metal4 and metal5 over a unit count against its bottom plate. Each CA and CB unit had its top sheet over the bottom plate and a track of its bottom net over the sheet, about 8.5 fF a unit, while the CX units had no track of their input net above them and carried less. Node B also carried about 220 fF per wire to vss and node A, half of which adds to the differential node capacitance without adding to CX.

Fix: the top-plate contact is a via3 strip along the north edge, CX sits in column segments whose two tracks are its own two nets (inp leaves at the bottom edge, inn at the top), CB units beside CX have their bottom plate on the CX unit's B wire, and the buses of node B span only the columns that use them. At the three corners zero_error_pct is -0.34 to -0.44% and q_error_pct -0.03 to -0.05%.
