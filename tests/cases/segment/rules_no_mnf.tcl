# Rule table without Mn_f

namespace eval ::qg::rules {}
set ::qg::rules::table {}
dict set ::qg::rules::table Mn_e {value 0.24 unit um}
dict set ::qg::rules::table Mn_f_w {value 10.0 unit um}
