# conb_1 beside some cells breaks sky130's npc.2 (nitride poly cut spacing): one site of padding
# each side of every tie cell, set before each legalisation (the padding lives in the session only)
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
