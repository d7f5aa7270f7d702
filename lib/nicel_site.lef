# Nicel row site, from template/ecl_row.yaml. Generated: python3 -m nicel views
VERSION 5.8 ;
SITE nicel_ecl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 18.900 ;
END nicel_ecl
END LIBRARY
