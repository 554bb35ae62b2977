# Supply current at a fixed code

Case: the idd deck set the code to 14 by hand, while the tester's procedure picks code 15 at tt (CI run on 798463b). Every figure of the specification is to be taken at the code that the procedure picks, and the replica bias and every slice current of the four `ota` cells follow the code.

Cause: the deck was written before the trim bench existed and kept the nominal code.

Fix: the idd bench first trims the part at tt by the tester procedure, with the same counts as the trim bench, and then takes the idle current from a transient at that code. It prints the code beside the current.
