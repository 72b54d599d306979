# a LEF that names the site but holds no MACRO of the cell
VERSION 5.7 ;
SITE unithv
    SYMMETRY y ;
    CLASS CORE ;
    SIZE 0.480 BY 4.070 ;
END unithv
