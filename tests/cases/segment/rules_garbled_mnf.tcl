# Rule table whose Mn_f is not a length

namespace eval ::qg::rules {}
set ::qg::rules::table {}
dict set ::qg::rules::table Mn_e {value 0.24 unit um}
dict set ::qg::rules::table Mn_f {value 0,6 unit um}
