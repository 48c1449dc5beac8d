# Flow log case: an excerpt of a synthesis log before and after the well layers were defined

namespace eval ::flow_log_cases {
    variable logs [dict create]
    dict set logs warned {read_lef build/platform/pusheet/lef/pusheet.tlef
[INFO ODB-0227] LEF file: build/platform/pusheet/lef/pusheet.tlef, created 11 layers, 25 vias
read_lef build/platform/pusheet/lef/pusheet_merged.lef
[WARNING ODB-0176] error: undefined layer (nwell) referenced
[WARNING ODB-0176] error: undefined layer (pwell) referenced
[INFO ODB-0227] LEF file: build/platform/pusheet/lef/pusheet_merged.lef, created 7 library cells
}
    dict set logs clean {read_lef build/platform/pusheet/lef/pusheet.tlef
[INFO ODB-0227] LEF file: build/platform/pusheet/lef/pusheet.tlef, created 13 layers, 25 vias
read_lef build/platform/pusheet/lef/pusheet_merged.lef
[INFO ODB-0227] LEF file: build/platform/pusheet/lef/pusheet_merged.lef, created 7 library cells
}
}
