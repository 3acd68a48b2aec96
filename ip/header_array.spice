* Header array
.subckt header_array
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47
+ en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ vin vout vss
Xunit0 en0 vin vout vss header_unit
Xunit1 en1 vin vout vss header_unit
Xunit2 en2 vin vout vss header_unit
Xunit3 en3 vin vout vss header_unit
Xunit4 en4 vin vout vss header_unit
Xunit5 en5 vin vout vss header_unit
Xunit6 en6 vin vout vss header_unit
Xunit7 en7 vin vout vss header_unit
Xunit8 en8 vin vout vss header_unit
Xunit9 en9 vin vout vss header_unit
Xunit10 en10 vin vout vss header_unit
Xunit11 en11 vin vout vss header_unit
Xunit12 en12 vin vout vss header_unit
Xunit13 en13 vin vout vss header_unit
Xunit14 en14 vin vout vss header_unit
Xunit15 en15 vin vout vss header_unit
Xunit16 en16 vin vout vss header_unit
Xunit17 en17 vin vout vss header_unit
Xunit18 en18 vin vout vss header_unit
Xunit19 en19 vin vout vss header_unit
Xunit20 en20 vin vout vss header_unit
Xunit21 en21 vin vout vss header_unit
Xunit22 en22 vin vout vss header_unit
Xunit23 en23 vin vout vss header_unit
Xunit24 en24 vin vout vss header_unit
Xunit25 en25 vin vout vss header_unit
Xunit26 en26 vin vout vss header_unit
Xunit27 en27 vin vout vss header_unit
Xunit28 en28 vin vout vss header_unit
Xunit29 en29 vin vout vss header_unit
Xunit30 en30 vin vout vss header_unit
Xunit31 en31 vin vout vss header_unit
Xunit32 en32 vin vout vss header_unit
Xunit33 en33 vin vout vss header_unit
Xunit34 en34 vin vout vss header_unit
Xunit35 en35 vin vout vss header_unit
Xunit36 en36 vin vout vss header_unit
Xunit37 en37 vin vout vss header_unit
Xunit38 en38 vin vout vss header_unit
Xunit39 en39 vin vout vss header_unit
Xunit40 en40 vin vout vss header_unit
Xunit41 en41 vin vout vss header_unit
Xunit42 en42 vin vout vss header_unit
Xunit43 en43 vin vout vss header_unit
Xunit44 en44 vin vout vss header_unit
Xunit45 en45 vin vout vss header_unit
Xunit46 en46 vin vout vss header_unit
Xunit47 en47 vin vout vss header_unit
Xunit48 en48 vin vout vss header_unit
Xunit49 en49 vin vout vss header_unit
Xunit50 en50 vin vout vss header_unit
Xunit51 en51 vin vout vss header_unit
Xunit52 en52 vin vout vss header_unit
Xunit53 en53 vin vout vss header_unit
Xunit54 en54 vin vout vss header_unit
Xunit55 en55 vin vout vss header_unit
Xunit56 en56 vin vout vss header_unit
Xunit57 en57 vin vout vss header_unit
Xunit58 en58 vin vout vss header_unit
Xunit59 en59 vin vout vss header_unit
Xunit60 en60 vin vout vss header_unit
Xunit61 en61 vin vout vss header_unit
Xunit62 en62 vin vout vss header_unit
Xunit63 en63 vin vout vss header_unit
.ends header_array
