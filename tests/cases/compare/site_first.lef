# the site comes first with a SIZE of its own, as in the kit's LEF, and the
# MACRO's SIZE is the one to take
VERSION 5.7 ;
SITE unithvdbl
    SYMMETRY y ;
    CLASS CORE ;
    SIZE 0.480 BY 8.140 ;
END unithvdbl
MACRO sky130_fd_sc_hvl__nand2_1
  CLASS CORE ;
  SIZE 2.400 BY 4.070 ;
END sky130_fd_sc_hvl__nand2_1
