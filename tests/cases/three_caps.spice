* three ideal capacitors for the port-capacitance measurement tests
.subckt three a_top a_bot b_top b_bot vss
ca a_top a_bot 1p
cb b_top b_bot 2p
cab a_top b_bot 0.1p
cs a_top vss 0.5p
.ends three
