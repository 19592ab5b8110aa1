# Placement of npn_array, read by gen_npn_array.tcl and layout/npn_array.tcl

# letter, instance prefix, node
set groups {
    A QA A
    B QB C
    P QP P
    K QK K
    D QD VSS
}

# One letter a unit, top row first. The plan is mirrored about both axes, so
# that every group has its centroid in the middle, with QA as the 2 x 2 core.
# The outer ring and the four corners of the core are dummies.
set plan {
    D D D D D D D D D D D D D D
    D D B P B K B B K B P B D D
    D P K B P B K K B P B K P D
    D B P B K B A A B K B P B D
    D B P B K B A A B K B P B D
    D P K B P B K K B P B K P D
    D D B P B K B B K B P B D D
    D D D D D D D D D D D D D D
}
