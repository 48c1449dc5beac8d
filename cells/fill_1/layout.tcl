# fill_1 layout

namespace eval ::pusheet::draw {
    begin fill_1 1 fill
    supplies 1
}
