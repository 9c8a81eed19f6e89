Unit mismatch: single TST units, and each 16-unit cell against the 15 binary units

* INCLUDE
.include ../design/thinstep_array.sp

* PARAMETERS
.param vdd=1.2
.param vtail=0.45

* SUPPLIES
vdda vdda 0 {vdd}

* GATE BIAS
* Sixteen repeated units average the diode's own draw down to about 0.5 %.
ibias vdda vbias 20u
xdiode0 vbias vbias 0 thinstep_tst
xdiode1 vbias vbias 0 thinstep_tst
xdiode2 vbias vbias 0 thinstep_tst
xdiode3 vbias vbias 0 thinstep_tst
xdiode4 vbias vbias 0 thinstep_tst
xdiode5 vbias vbias 0 thinstep_tst
xdiode6 vbias vbias 0 thinstep_tst
xdiode7 vbias vbias 0 thinstep_tst
xdiode8 vbias vbias 0 thinstep_tst
xdiode9 vbias vbias 0 thinstep_tst
xdiode10 vbias vbias 0 thinstep_tst
xdiode11 vbias vbias 0 thinstep_tst
xdiode12 vbias vbias 0 thinstep_tst
xdiode13 vbias vbias 0 thinstep_tst
xdiode14 vbias vbias 0 thinstep_tst
xdiode15 vbias vbias 0 thinstep_tst

* ARRAY
xarray 0 vbias
+ tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 tail8 tail9 tail10 tail11 tail12 tail13 tail14 tail15 tail16 tail17 tail18
+ thinstep_array
vtail0 tail0 0 {vtail}
vtail1 tail1 0 {vtail}
vtail2 tail2 0 {vtail}
vtail3 tail3 0 {vtail}
vtail4 tail4 0 {vtail}
vtail5 tail5 0 {vtail}
vtail6 tail6 0 {vtail}
vtail7 tail7 0 {vtail}
vtail8 tail8 0 {vtail}
vtail9 tail9 0 {vtail}
vtail10 tail10 0 {vtail}
vtail11 tail11 0 {vtail}
vtail12 tail12 0 {vtail}
vtail13 tail13 0 {vtail}
vtail14 tail14 0 {vtail}
vtail15 tail15 0 {vtail}
vtail16 tail16 0 {vtail}
vtail17 tail17 0 {vtail}
vtail18 tail18 0 {vtail}

* SINGLE UNITS
xsingle0 drain0 vbias 0 thinstep_tst
vsingle0 drain0 0 {vtail}
xsingle1 drain1 vbias 0 thinstep_tst
vsingle1 drain1 0 {vtail}
xsingle2 drain2 vbias 0 thinstep_tst
vsingle2 drain2 0 {vtail}
xsingle3 drain3 vbias 0 thinstep_tst
vsingle3 drain3 0 {vtail}
xsingle4 drain4 vbias 0 thinstep_tst
vsingle4 drain4 0 {vtail}
xsingle5 drain5 vbias 0 thinstep_tst
vsingle5 drain5 0 {vtail}
xsingle6 drain6 vbias 0 thinstep_tst
vsingle6 drain6 0 {vtail}
xsingle7 drain7 vbias 0 thinstep_tst
vsingle7 drain7 0 {vtail}
xsingle8 drain8 vbias 0 thinstep_tst
vsingle8 drain8 0 {vtail}
xsingle9 drain9 vbias 0 thinstep_tst
vsingle9 drain9 0 {vtail}
xsingle10 drain10 vbias 0 thinstep_tst
vsingle10 drain10 0 {vtail}
xsingle11 drain11 vbias 0 thinstep_tst
vsingle11 drain11 0 {vtail}
xsingle12 drain12 vbias 0 thinstep_tst
vsingle12 drain12 0 {vtail}
xsingle13 drain13 vbias 0 thinstep_tst
vsingle13 drain13 0 {vtail}
xsingle14 drain14 vbias 0 thinstep_tst
vsingle14 drain14 0 {vtail}
xsingle15 drain15 vbias 0 thinstep_tst
vsingle15 drain15 0 {vtail}
xsingle16 drain16 vbias 0 thinstep_tst
vsingle16 drain16 0 {vtail}
xsingle17 drain17 vbias 0 thinstep_tst
vsingle17 drain17 0 {vtail}
xsingle18 drain18 vbias 0 thinstep_tst
vsingle18 drain18 0 {vtail}
xsingle19 drain19 vbias 0 thinstep_tst
vsingle19 drain19 0 {vtail}
xsingle20 drain20 vbias 0 thinstep_tst
vsingle20 drain20 0 {vtail}
xsingle21 drain21 vbias 0 thinstep_tst
vsingle21 drain21 0 {vtail}
xsingle22 drain22 vbias 0 thinstep_tst
vsingle22 drain22 0 {vtail}
xsingle23 drain23 vbias 0 thinstep_tst
vsingle23 drain23 0 {vtail}
xsingle24 drain24 vbias 0 thinstep_tst
vsingle24 drain24 0 {vtail}
xsingle25 drain25 vbias 0 thinstep_tst
vsingle25 drain25 0 {vtail}
xsingle26 drain26 vbias 0 thinstep_tst
vsingle26 drain26 0 {vtail}
xsingle27 drain27 vbias 0 thinstep_tst
vsingle27 drain27 0 {vtail}
xsingle28 drain28 vbias 0 thinstep_tst
vsingle28 drain28 0 {vtail}
xsingle29 drain29 vbias 0 thinstep_tst
vsingle29 drain29 0 {vtail}
xsingle30 drain30 vbias 0 thinstep_tst
vsingle30 drain30 0 {vtail}
xsingle31 drain31 vbias 0 thinstep_tst
vsingle31 drain31 0 {vtail}
xsingle32 drain32 vbias 0 thinstep_tst
vsingle32 drain32 0 {vtail}
xsingle33 drain33 vbias 0 thinstep_tst
vsingle33 drain33 0 {vtail}
xsingle34 drain34 vbias 0 thinstep_tst
vsingle34 drain34 0 {vtail}
xsingle35 drain35 vbias 0 thinstep_tst
vsingle35 drain35 0 {vtail}
xsingle36 drain36 vbias 0 thinstep_tst
vsingle36 drain36 0 {vtail}
xsingle37 drain37 vbias 0 thinstep_tst
vsingle37 drain37 0 {vtail}
xsingle38 drain38 vbias 0 thinstep_tst
vsingle38 drain38 0 {vtail}
xsingle39 drain39 vbias 0 thinstep_tst
vsingle39 drain39 0 {vtail}
xsingle40 drain40 vbias 0 thinstep_tst
vsingle40 drain40 0 {vtail}
xsingle41 drain41 vbias 0 thinstep_tst
vsingle41 drain41 0 {vtail}
xsingle42 drain42 vbias 0 thinstep_tst
vsingle42 drain42 0 {vtail}
xsingle43 drain43 vbias 0 thinstep_tst
vsingle43 drain43 0 {vtail}
xsingle44 drain44 vbias 0 thinstep_tst
vsingle44 drain44 0 {vtail}
xsingle45 drain45 vbias 0 thinstep_tst
vsingle45 drain45 0 {vtail}
xsingle46 drain46 vbias 0 thinstep_tst
vsingle46 drain46 0 {vtail}
xsingle47 drain47 vbias 0 thinstep_tst
vsingle47 drain47 0 {vtail}
xsingle48 drain48 vbias 0 thinstep_tst
vsingle48 drain48 0 {vtail}
xsingle49 drain49 vbias 0 thinstep_tst
vsingle49 drain49 0 {vtail}
xsingle50 drain50 vbias 0 thinstep_tst
vsingle50 drain50 0 {vtail}
xsingle51 drain51 vbias 0 thinstep_tst
vsingle51 drain51 0 {vtail}
xsingle52 drain52 vbias 0 thinstep_tst
vsingle52 drain52 0 {vtail}
xsingle53 drain53 vbias 0 thinstep_tst
vsingle53 drain53 0 {vtail}
xsingle54 drain54 vbias 0 thinstep_tst
vsingle54 drain54 0 {vtail}
xsingle55 drain55 vbias 0 thinstep_tst
vsingle55 drain55 0 {vtail}
xsingle56 drain56 vbias 0 thinstep_tst
vsingle56 drain56 0 {vtail}
xsingle57 drain57 vbias 0 thinstep_tst
vsingle57 drain57 0 {vtail}
xsingle58 drain58 vbias 0 thinstep_tst
vsingle58 drain58 0 {vtail}
xsingle59 drain59 vbias 0 thinstep_tst
vsingle59 drain59 0 {vtail}
xsingle60 drain60 vbias 0 thinstep_tst
vsingle60 drain60 0 {vtail}
xsingle61 drain61 vbias 0 thinstep_tst
vsingle61 drain61 0 {vtail}
xsingle62 drain62 vbias 0 thinstep_tst
vsingle62 drain62 0 {vtail}
xsingle63 drain63 vbias 0 thinstep_tst
vsingle63 drain63 0 {vtail}
xsingle64 drain64 vbias 0 thinstep_tst
vsingle64 drain64 0 {vtail}
xsingle65 drain65 vbias 0 thinstep_tst
vsingle65 drain65 0 {vtail}
xsingle66 drain66 vbias 0 thinstep_tst
vsingle66 drain66 0 {vtail}
xsingle67 drain67 vbias 0 thinstep_tst
vsingle67 drain67 0 {vtail}
xsingle68 drain68 vbias 0 thinstep_tst
vsingle68 drain68 0 {vtail}
xsingle69 drain69 vbias 0 thinstep_tst
vsingle69 drain69 0 {vtail}
xsingle70 drain70 vbias 0 thinstep_tst
vsingle70 drain70 0 {vtail}
xsingle71 drain71 vbias 0 thinstep_tst
vsingle71 drain71 0 {vtail}
xsingle72 drain72 vbias 0 thinstep_tst
vsingle72 drain72 0 {vtail}
xsingle73 drain73 vbias 0 thinstep_tst
vsingle73 drain73 0 {vtail}
xsingle74 drain74 vbias 0 thinstep_tst
vsingle74 drain74 0 {vtail}
xsingle75 drain75 vbias 0 thinstep_tst
vsingle75 drain75 0 {vtail}
xsingle76 drain76 vbias 0 thinstep_tst
vsingle76 drain76 0 {vtail}
xsingle77 drain77 vbias 0 thinstep_tst
vsingle77 drain77 0 {vtail}
xsingle78 drain78 vbias 0 thinstep_tst
vsingle78 drain78 0 {vtail}
xsingle79 drain79 vbias 0 thinstep_tst
vsingle79 drain79 0 {vtail}
xsingle80 drain80 vbias 0 thinstep_tst
vsingle80 drain80 0 {vtail}
xsingle81 drain81 vbias 0 thinstep_tst
vsingle81 drain81 0 {vtail}
xsingle82 drain82 vbias 0 thinstep_tst
vsingle82 drain82 0 {vtail}
xsingle83 drain83 vbias 0 thinstep_tst
vsingle83 drain83 0 {vtail}
xsingle84 drain84 vbias 0 thinstep_tst
vsingle84 drain84 0 {vtail}
xsingle85 drain85 vbias 0 thinstep_tst
vsingle85 drain85 0 {vtail}
xsingle86 drain86 vbias 0 thinstep_tst
vsingle86 drain86 0 {vtail}
xsingle87 drain87 vbias 0 thinstep_tst
vsingle87 drain87 0 {vtail}
xsingle88 drain88 vbias 0 thinstep_tst
vsingle88 drain88 0 {vtail}
xsingle89 drain89 vbias 0 thinstep_tst
vsingle89 drain89 0 {vtail}
xsingle90 drain90 vbias 0 thinstep_tst
vsingle90 drain90 0 {vtail}
xsingle91 drain91 vbias 0 thinstep_tst
vsingle91 drain91 0 {vtail}
xsingle92 drain92 vbias 0 thinstep_tst
vsingle92 drain92 0 {vtail}
xsingle93 drain93 vbias 0 thinstep_tst
vsingle93 drain93 0 {vtail}
xsingle94 drain94 vbias 0 thinstep_tst
vsingle94 drain94 0 {vtail}
xsingle95 drain95 vbias 0 thinstep_tst
vsingle95 drain95 0 {vtail}
xsingle96 drain96 vbias 0 thinstep_tst
vsingle96 drain96 0 {vtail}
xsingle97 drain97 vbias 0 thinstep_tst
vsingle97 drain97 0 {vtail}
xsingle98 drain98 vbias 0 thinstep_tst
vsingle98 drain98 0 {vtail}
xsingle99 drain99 vbias 0 thinstep_tst
vsingle99 drain99 0 {vtail}
xsingle100 drain100 vbias 0 thinstep_tst
vsingle100 drain100 0 {vtail}
xsingle101 drain101 vbias 0 thinstep_tst
vsingle101 drain101 0 {vtail}
xsingle102 drain102 vbias 0 thinstep_tst
vsingle102 drain102 0 {vtail}
xsingle103 drain103 vbias 0 thinstep_tst
vsingle103 drain103 0 {vtail}
xsingle104 drain104 vbias 0 thinstep_tst
vsingle104 drain104 0 {vtail}
xsingle105 drain105 vbias 0 thinstep_tst
vsingle105 drain105 0 {vtail}
xsingle106 drain106 vbias 0 thinstep_tst
vsingle106 drain106 0 {vtail}
xsingle107 drain107 vbias 0 thinstep_tst
vsingle107 drain107 0 {vtail}
xsingle108 drain108 vbias 0 thinstep_tst
vsingle108 drain108 0 {vtail}
xsingle109 drain109 vbias 0 thinstep_tst
vsingle109 drain109 0 {vtail}
xsingle110 drain110 vbias 0 thinstep_tst
vsingle110 drain110 0 {vtail}
xsingle111 drain111 vbias 0 thinstep_tst
vsingle111 drain111 0 {vtail}
xsingle112 drain112 vbias 0 thinstep_tst
vsingle112 drain112 0 {vtail}
xsingle113 drain113 vbias 0 thinstep_tst
vsingle113 drain113 0 {vtail}
xsingle114 drain114 vbias 0 thinstep_tst
vsingle114 drain114 0 {vtail}
xsingle115 drain115 vbias 0 thinstep_tst
vsingle115 drain115 0 {vtail}
xsingle116 drain116 vbias 0 thinstep_tst
vsingle116 drain116 0 {vtail}
xsingle117 drain117 vbias 0 thinstep_tst
vsingle117 drain117 0 {vtail}
xsingle118 drain118 vbias 0 thinstep_tst
vsingle118 drain118 0 {vtail}
xsingle119 drain119 vbias 0 thinstep_tst
vsingle119 drain119 0 {vtail}
xsingle120 drain120 vbias 0 thinstep_tst
vsingle120 drain120 0 {vtail}
xsingle121 drain121 vbias 0 thinstep_tst
vsingle121 drain121 0 {vtail}
xsingle122 drain122 vbias 0 thinstep_tst
vsingle122 drain122 0 {vtail}
xsingle123 drain123 vbias 0 thinstep_tst
vsingle123 drain123 0 {vtail}
xsingle124 drain124 vbias 0 thinstep_tst
vsingle124 drain124 0 {vtail}
xsingle125 drain125 vbias 0 thinstep_tst
vsingle125 drain125 0 {vtail}
xsingle126 drain126 vbias 0 thinstep_tst
vsingle126 drain126 0 {vtail}
xsingle127 drain127 vbias 0 thinstep_tst
vsingle127 drain127 0 {vtail}
xsingle128 drain128 vbias 0 thinstep_tst
vsingle128 drain128 0 {vtail}
xsingle129 drain129 vbias 0 thinstep_tst
vsingle129 drain129 0 {vtail}
xsingle130 drain130 vbias 0 thinstep_tst
vsingle130 drain130 0 {vtail}
xsingle131 drain131 vbias 0 thinstep_tst
vsingle131 drain131 0 {vtail}
xsingle132 drain132 vbias 0 thinstep_tst
vsingle132 drain132 0 {vtail}
xsingle133 drain133 vbias 0 thinstep_tst
vsingle133 drain133 0 {vtail}
xsingle134 drain134 vbias 0 thinstep_tst
vsingle134 drain134 0 {vtail}
xsingle135 drain135 vbias 0 thinstep_tst
vsingle135 drain135 0 {vtail}
xsingle136 drain136 vbias 0 thinstep_tst
vsingle136 drain136 0 {vtail}
xsingle137 drain137 vbias 0 thinstep_tst
vsingle137 drain137 0 {vtail}
xsingle138 drain138 vbias 0 thinstep_tst
vsingle138 drain138 0 {vtail}
xsingle139 drain139 vbias 0 thinstep_tst
vsingle139 drain139 0 {vtail}
xsingle140 drain140 vbias 0 thinstep_tst
vsingle140 drain140 0 {vtail}
xsingle141 drain141 vbias 0 thinstep_tst
vsingle141 drain141 0 {vtail}
xsingle142 drain142 vbias 0 thinstep_tst
vsingle142 drain142 0 {vtail}
xsingle143 drain143 vbias 0 thinstep_tst
vsingle143 drain143 0 {vtail}
xsingle144 drain144 vbias 0 thinstep_tst
vsingle144 drain144 0 {vtail}
xsingle145 drain145 vbias 0 thinstep_tst
vsingle145 drain145 0 {vtail}
xsingle146 drain146 vbias 0 thinstep_tst
vsingle146 drain146 0 {vtail}
xsingle147 drain147 vbias 0 thinstep_tst
vsingle147 drain147 0 {vtail}
xsingle148 drain148 vbias 0 thinstep_tst
vsingle148 drain148 0 {vtail}
xsingle149 drain149 vbias 0 thinstep_tst
vsingle149 drain149 0 {vtail}
xsingle150 drain150 vbias 0 thinstep_tst
vsingle150 drain150 0 {vtail}
xsingle151 drain151 vbias 0 thinstep_tst
vsingle151 drain151 0 {vtail}
xsingle152 drain152 vbias 0 thinstep_tst
vsingle152 drain152 0 {vtail}
xsingle153 drain153 vbias 0 thinstep_tst
vsingle153 drain153 0 {vtail}
xsingle154 drain154 vbias 0 thinstep_tst
vsingle154 drain154 0 {vtail}
xsingle155 drain155 vbias 0 thinstep_tst
vsingle155 drain155 0 {vtail}
xsingle156 drain156 vbias 0 thinstep_tst
vsingle156 drain156 0 {vtail}
xsingle157 drain157 vbias 0 thinstep_tst
vsingle157 drain157 0 {vtail}
xsingle158 drain158 vbias 0 thinstep_tst
vsingle158 drain158 0 {vtail}
xsingle159 drain159 vbias 0 thinstep_tst
vsingle159 drain159 0 {vtail}
xsingle160 drain160 vbias 0 thinstep_tst
vsingle160 drain160 0 {vtail}
xsingle161 drain161 vbias 0 thinstep_tst
vsingle161 drain161 0 {vtail}
xsingle162 drain162 vbias 0 thinstep_tst
vsingle162 drain162 0 {vtail}
xsingle163 drain163 vbias 0 thinstep_tst
vsingle163 drain163 0 {vtail}
xsingle164 drain164 vbias 0 thinstep_tst
vsingle164 drain164 0 {vtail}
xsingle165 drain165 vbias 0 thinstep_tst
vsingle165 drain165 0 {vtail}
xsingle166 drain166 vbias 0 thinstep_tst
vsingle166 drain166 0 {vtail}
xsingle167 drain167 vbias 0 thinstep_tst
vsingle167 drain167 0 {vtail}
xsingle168 drain168 vbias 0 thinstep_tst
vsingle168 drain168 0 {vtail}
xsingle169 drain169 vbias 0 thinstep_tst
vsingle169 drain169 0 {vtail}
xsingle170 drain170 vbias 0 thinstep_tst
vsingle170 drain170 0 {vtail}
xsingle171 drain171 vbias 0 thinstep_tst
vsingle171 drain171 0 {vtail}
xsingle172 drain172 vbias 0 thinstep_tst
vsingle172 drain172 0 {vtail}
xsingle173 drain173 vbias 0 thinstep_tst
vsingle173 drain173 0 {vtail}
xsingle174 drain174 vbias 0 thinstep_tst
vsingle174 drain174 0 {vtail}
xsingle175 drain175 vbias 0 thinstep_tst
vsingle175 drain175 0 {vtail}
xsingle176 drain176 vbias 0 thinstep_tst
vsingle176 drain176 0 {vtail}
xsingle177 drain177 vbias 0 thinstep_tst
vsingle177 drain177 0 {vtail}
xsingle178 drain178 vbias 0 thinstep_tst
vsingle178 drain178 0 {vtail}
xsingle179 drain179 vbias 0 thinstep_tst
vsingle179 drain179 0 {vtail}
xsingle180 drain180 vbias 0 thinstep_tst
vsingle180 drain180 0 {vtail}
xsingle181 drain181 vbias 0 thinstep_tst
vsingle181 drain181 0 {vtail}
xsingle182 drain182 vbias 0 thinstep_tst
vsingle182 drain182 0 {vtail}
xsingle183 drain183 vbias 0 thinstep_tst
vsingle183 drain183 0 {vtail}
xsingle184 drain184 vbias 0 thinstep_tst
vsingle184 drain184 0 {vtail}
xsingle185 drain185 vbias 0 thinstep_tst
vsingle185 drain185 0 {vtail}
xsingle186 drain186 vbias 0 thinstep_tst
vsingle186 drain186 0 {vtail}
xsingle187 drain187 vbias 0 thinstep_tst
vsingle187 drain187 0 {vtail}
xsingle188 drain188 vbias 0 thinstep_tst
vsingle188 drain188 0 {vtail}
xsingle189 drain189 vbias 0 thinstep_tst
vsingle189 drain189 0 {vtail}
xsingle190 drain190 vbias 0 thinstep_tst
vsingle190 drain190 0 {vtail}
xsingle191 drain191 vbias 0 thinstep_tst
vsingle191 drain191 0 {vtail}
xsingle192 drain192 vbias 0 thinstep_tst
vsingle192 drain192 0 {vtail}
xsingle193 drain193 vbias 0 thinstep_tst
vsingle193 drain193 0 {vtail}
xsingle194 drain194 vbias 0 thinstep_tst
vsingle194 drain194 0 {vtail}
xsingle195 drain195 vbias 0 thinstep_tst
vsingle195 drain195 0 {vtail}
xsingle196 drain196 vbias 0 thinstep_tst
vsingle196 drain196 0 {vtail}
xsingle197 drain197 vbias 0 thinstep_tst
vsingle197 drain197 0 {vtail}
xsingle198 drain198 vbias 0 thinstep_tst
vsingle198 drain198 0 {vtail}
xsingle199 drain199 vbias 0 thinstep_tst
vsingle199 drain199 0 {vtail}

* CONTROL
.control
op
set wr_singlescale
set wr_vecnames
wrdata unit_mc_0.dat i(vtail0) i(vtail1) i(vtail2) i(vtail3) i(vtail4) i(vtail5) i(vtail6) i(vtail7) i(vtail8) i(vtail9) i(vtail10) i(vtail11) i(vtail12) i(vtail13) i(vtail14) i(vtail15) i(vtail16) i(vtail17) i(vtail18) i(vsingle0) i(vsingle1) i(vsingle2) i(vsingle3) i(vsingle4) i(vsingle5) i(vsingle6) i(vsingle7) i(vsingle8) i(vsingle9) i(vsingle10) i(vsingle11) i(vsingle12) i(vsingle13) i(vsingle14) i(vsingle15) i(vsingle16) i(vsingle17) i(vsingle18) i(vsingle19) i(vsingle20)
wrdata unit_mc_1.dat i(vsingle21) i(vsingle22) i(vsingle23) i(vsingle24) i(vsingle25) i(vsingle26) i(vsingle27) i(vsingle28) i(vsingle29) i(vsingle30) i(vsingle31) i(vsingle32) i(vsingle33) i(vsingle34) i(vsingle35) i(vsingle36) i(vsingle37) i(vsingle38) i(vsingle39) i(vsingle40) i(vsingle41) i(vsingle42) i(vsingle43) i(vsingle44) i(vsingle45) i(vsingle46) i(vsingle47) i(vsingle48) i(vsingle49) i(vsingle50) i(vsingle51) i(vsingle52) i(vsingle53) i(vsingle54) i(vsingle55) i(vsingle56) i(vsingle57) i(vsingle58) i(vsingle59) i(vsingle60)
wrdata unit_mc_2.dat i(vsingle61) i(vsingle62) i(vsingle63) i(vsingle64) i(vsingle65) i(vsingle66) i(vsingle67) i(vsingle68) i(vsingle69) i(vsingle70) i(vsingle71) i(vsingle72) i(vsingle73) i(vsingle74) i(vsingle75) i(vsingle76) i(vsingle77) i(vsingle78) i(vsingle79) i(vsingle80) i(vsingle81) i(vsingle82) i(vsingle83) i(vsingle84) i(vsingle85) i(vsingle86) i(vsingle87) i(vsingle88) i(vsingle89) i(vsingle90) i(vsingle91) i(vsingle92) i(vsingle93) i(vsingle94) i(vsingle95) i(vsingle96) i(vsingle97) i(vsingle98) i(vsingle99) i(vsingle100)
wrdata unit_mc_3.dat i(vsingle101) i(vsingle102) i(vsingle103) i(vsingle104) i(vsingle105) i(vsingle106) i(vsingle107) i(vsingle108) i(vsingle109) i(vsingle110) i(vsingle111) i(vsingle112) i(vsingle113) i(vsingle114) i(vsingle115) i(vsingle116) i(vsingle117) i(vsingle118) i(vsingle119) i(vsingle120) i(vsingle121) i(vsingle122) i(vsingle123) i(vsingle124) i(vsingle125) i(vsingle126) i(vsingle127) i(vsingle128) i(vsingle129) i(vsingle130) i(vsingle131) i(vsingle132) i(vsingle133) i(vsingle134) i(vsingle135) i(vsingle136) i(vsingle137) i(vsingle138) i(vsingle139) i(vsingle140)
wrdata unit_mc_4.dat i(vsingle141) i(vsingle142) i(vsingle143) i(vsingle144) i(vsingle145) i(vsingle146) i(vsingle147) i(vsingle148) i(vsingle149) i(vsingle150) i(vsingle151) i(vsingle152) i(vsingle153) i(vsingle154) i(vsingle155) i(vsingle156) i(vsingle157) i(vsingle158) i(vsingle159) i(vsingle160) i(vsingle161) i(vsingle162) i(vsingle163) i(vsingle164) i(vsingle165) i(vsingle166) i(vsingle167) i(vsingle168) i(vsingle169) i(vsingle170) i(vsingle171) i(vsingle172) i(vsingle173) i(vsingle174) i(vsingle175) i(vsingle176) i(vsingle177) i(vsingle178) i(vsingle179) i(vsingle180)
wrdata unit_mc_5.dat i(vsingle181) i(vsingle182) i(vsingle183) i(vsingle184) i(vsingle185) i(vsingle186) i(vsingle187) i(vsingle188) i(vsingle189) i(vsingle190) i(vsingle191) i(vsingle192) i(vsingle193) i(vsingle194) i(vsingle195) i(vsingle196) i(vsingle197) i(vsingle198) i(vsingle199)
.endc

.end
