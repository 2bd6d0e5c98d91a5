# Inductor cases

geometries.txt lists the d and w of the inductor2 PCells that the checks draw and model.
hand_q.txt is the hand calculation of the model's Q at 78 GHz for the kit's default inductor2, with its steps.
itf_two_layers.itf is a stack of two dielectrics whose capacitance a square um is 4.427 aF by a hand calculation.
The other .itf files are the kit's TopMetal2 stack with one fault each: no TopMetal2, a letter in a number, a line without its closing brace and no dielectric under the metal.
The estimate_*.txt and q_garbled.txt files are outputs of the PCell script and of the Q run with one fault each.
