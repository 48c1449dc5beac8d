# LEF cases: small abstracts that must be refused or read

namespace eval ::lef_cases {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tests lef]

    # Abstracts the reader must refuse
    variable refused {
        empty {}
        comments_only {# nothing but a comment
}
        no_macro {VERSION 5.7 ;
END LIBRARY
}
        garbled_number {VERSION 5.7 ;
MACRO garbled
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.085 0.O85 0.255 0.255 ;
    END
  END A
END garbled
}
        port_unknown {MACRO port_unknown
  PIN A
    PORT
      CLASS CORE ;
      LAYER li1 ;
        RECT 0.000 0.000 0.170 0.170 ;
    END
  END A
END port_unknown
}
        port_via {MACRO port_via
  PIN A
    PORT
      LAYER li1 ;
        VIA 0.085 0.085 mcon ;
    END
  END A
END port_via
}
        obs_path {MACRO obs_path
  OBS
    LAYER met1 ;
      PATH 0.000 0.000 1.000 0.000 ;
  END
END obs_path
}
        obs_width {MACRO obs_width
  OBS
    LAYER met1 ;
      WIDTH 0.140 ;
  END
END obs_width
}
        rect_mask {MACRO rect_mask
  OBS
    LAYER met1 ;
      RECT MASK 1 0.000 0.000 0.170 0.170 ;
  END
END rect_mask
}
        rect_outside_layer {MACRO rect_outside_layer
  PIN A
    PORT
        RECT 0.000 0.000 0.170 0.170 ;
      LAYER li1 ;
    END
  END A
END rect_outside_layer
}
        rect_in_pin {MACRO rect_in_pin
  PIN A
    RECT 0.000 0.000 0.170 0.170 ;
  END A
END rect_in_pin
}
        rect_three_numbers {MACRO rect_three_numbers
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 0.170 ;
  END
END rect_three_numbers
}
        rect_five_numbers {MACRO rect_five_numbers
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 0.170 0.170 0.170 ;
  END
END rect_five_numbers
}
        polygon_two_points {MACRO polygon_two_points
  OBS
    LAYER li1 ;
      POLYGON 0.000 0.000 0.170 0.170 ;
  END
END polygon_two_points
}
        polygon_odd {MACRO polygon_odd
  OBS
    LAYER li1 ;
      POLYGON 0.000 0.000 0.170 0.000 0.170 ;
  END
END polygon_odd
}
        missing_macro_end {MACRO first
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
MACRO second
  CLASS CORE ;
END second
}
        unclosed_macro {MACRO unclosed
  CLASS CORE ;
  SIZE 0.480 BY 3.330 ;
}
        wrong_macro_end {MACRO right
  CLASS CORE ;
END wrong
}
        library_end_in_macro {MACRO open
  CLASS CORE ;
END LIBRARY
}
        wrong_pin_end {MACRO wrong_pin_end
  PIN A
    DIRECTION INPUT ;
  END B
END wrong_pin_end
}
        missing_pin_end {MACRO missing_pin_end
  PIN A
    DIRECTION INPUT ;
  PIN B
    DIRECTION INPUT ;
  END B
END missing_pin_end
}
        missing_port_end {MACRO missing_port_end
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 0.170 0.170 ;
  END A
END missing_port_end
}
        missing_semicolon {MACRO missing_semicolon
  OBS
    LAYER li1
      RECT 0.000 0.000 0.170 0.170 ;
  END
END missing_semicolon
}
        semicolon_against_word {MACRO semicolon_against_word
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 0.170 0.170;
  END
END semicolon_against_word
}
        missing_last_semicolon {MACRO missing_last_semicolon
  CLASS CORE
}
        unknown_library {VERSION 5.7 ;
CLEARANCEMEASURE EUCLIDEAN ;
MACRO unknown_library
END unknown_library
}
        unknown_macro {MACRO unknown_macro
  EEQ other ;
END unknown_macro
}
        unknown_pin {MACRO unknown_pin
  PIN A
    MUSTJOIN B ;
  END A
END unknown_pin
}
        size_without_by {MACRO size_without_by
  SIZE 0.480 3.330 ;
END size_without_by
}
        size_twice {MACRO size_twice
  SIZE 0.480 BY 3.330 ;
  SIZE 0.960 BY 3.330 ;
END size_twice
}
        foreign_offset {MACRO foreign_offset
  FOREIGN foreign_offset 0.100 0.000 ;
END foreign_offset
}
        symmetry_unknown {MACRO symmetry_unknown
  SYMMETRY X Z ;
END symmetry_unknown
}
        direction_three_words {MACRO direction_three_words
  PIN Z
    DIRECTION OUTPUT TRISTATE INPUT ;
  END Z
END direction_three_words
}
        use_unknown {MACRO use_unknown
  PIN A
    USE DATA ;
  END A
END use_unknown
}
        class_unknown {MACRO class_unknown
  CLASS CELL ;
END class_unknown
}
        pin_twice {MACRO pin_twice
  PIN A
  END A
  PIN A
  END A
END pin_twice
}
        macro_twice {MACRO twice
END twice
MACRO twice
END twice
}
        unclosed_units {UNITS
  DATABASE MICRONS 1000 ;
MACRO unclosed_units
END unclosed_units
}
        after_library {MACRO after_library
END after_library
END LIBRARY
MACRO late
END late
}
        unterminated_string {BUSBITCHARS "[] ;
MACRO unterminated_string
END unterminated_string
}
    }

    # Abstracts just inside the limits that the refused ones cross
    variable accepted {
        polygon_three_points {MACRO polygon_three_points
  OBS
    LAYER li1 ;
      POLYGON 0.000 0.000 0.170 0.000 0.170 0.170 ;
  END
END polygon_three_points
}
        direction_two_words {MACRO direction_two_words
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 0.170 0.170 ;
    END
  END Z
END direction_two_words
}
        statement_over_lines {MACRO statement_over_lines
  OBS
    LAYER li1 ;
      RECT 0.000 0.000
        0.170 0.170 ;
  END
END statement_over_lines
}
        crlf {MACRO crlf\r
  OBS\r
    LAYER li1 ;\r
      RECT 0.000 0.000 0.170 0.170 ;\r
  END\r
END crlf\r
}
    }

    # Write every case
    file mkdir $folder
    foreach {name text} [list {*}$refused {*}$accepted] {
        set handle [open [file join $folder $name.lef] w]
        fconfigure $handle -translation binary
        puts -nonewline $handle [subst -nocommands -novariables $text]
        close $handle
    }
    puts "lef case: wrote [expr {[llength $refused] / 2 + [llength $accepted] / 2}] abstracts to build/tests/lef"
}
