fine DAC unit spread: 200 separate units on one diode, tt with mismatch
.param mc_mm_switch=1 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=7
.temp 27

* UNITS
* Each unit is an instance of its own, so each draws its own mismatch. The drains sit at the
* sum level of the DAC at tt. Run with SPICE_USERINIT_DIR pointing at spiceinit.
vdrain drain 0 0.9
ireference 0 gate 38.4u
xdiode gate gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 m=64 mult=64
vprobe0 drain drain0 0
xunit0 drain0 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe1 drain drain1 0
xunit1 drain1 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe2 drain drain2 0
xunit2 drain2 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe3 drain drain3 0
xunit3 drain3 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe4 drain drain4 0
xunit4 drain4 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe5 drain drain5 0
xunit5 drain5 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe6 drain drain6 0
xunit6 drain6 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe7 drain drain7 0
xunit7 drain7 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe8 drain drain8 0
xunit8 drain8 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe9 drain drain9 0
xunit9 drain9 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe10 drain drain10 0
xunit10 drain10 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe11 drain drain11 0
xunit11 drain11 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe12 drain drain12 0
xunit12 drain12 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe13 drain drain13 0
xunit13 drain13 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe14 drain drain14 0
xunit14 drain14 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe15 drain drain15 0
xunit15 drain15 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe16 drain drain16 0
xunit16 drain16 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe17 drain drain17 0
xunit17 drain17 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe18 drain drain18 0
xunit18 drain18 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe19 drain drain19 0
xunit19 drain19 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe20 drain drain20 0
xunit20 drain20 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe21 drain drain21 0
xunit21 drain21 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe22 drain drain22 0
xunit22 drain22 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe23 drain drain23 0
xunit23 drain23 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe24 drain drain24 0
xunit24 drain24 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe25 drain drain25 0
xunit25 drain25 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe26 drain drain26 0
xunit26 drain26 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe27 drain drain27 0
xunit27 drain27 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe28 drain drain28 0
xunit28 drain28 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe29 drain drain29 0
xunit29 drain29 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe30 drain drain30 0
xunit30 drain30 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe31 drain drain31 0
xunit31 drain31 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe32 drain drain32 0
xunit32 drain32 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe33 drain drain33 0
xunit33 drain33 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe34 drain drain34 0
xunit34 drain34 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe35 drain drain35 0
xunit35 drain35 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe36 drain drain36 0
xunit36 drain36 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe37 drain drain37 0
xunit37 drain37 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe38 drain drain38 0
xunit38 drain38 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe39 drain drain39 0
xunit39 drain39 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe40 drain drain40 0
xunit40 drain40 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe41 drain drain41 0
xunit41 drain41 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe42 drain drain42 0
xunit42 drain42 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe43 drain drain43 0
xunit43 drain43 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe44 drain drain44 0
xunit44 drain44 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe45 drain drain45 0
xunit45 drain45 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe46 drain drain46 0
xunit46 drain46 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe47 drain drain47 0
xunit47 drain47 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe48 drain drain48 0
xunit48 drain48 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe49 drain drain49 0
xunit49 drain49 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe50 drain drain50 0
xunit50 drain50 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe51 drain drain51 0
xunit51 drain51 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe52 drain drain52 0
xunit52 drain52 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe53 drain drain53 0
xunit53 drain53 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe54 drain drain54 0
xunit54 drain54 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe55 drain drain55 0
xunit55 drain55 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe56 drain drain56 0
xunit56 drain56 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe57 drain drain57 0
xunit57 drain57 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe58 drain drain58 0
xunit58 drain58 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe59 drain drain59 0
xunit59 drain59 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe60 drain drain60 0
xunit60 drain60 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe61 drain drain61 0
xunit61 drain61 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe62 drain drain62 0
xunit62 drain62 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe63 drain drain63 0
xunit63 drain63 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe64 drain drain64 0
xunit64 drain64 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe65 drain drain65 0
xunit65 drain65 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe66 drain drain66 0
xunit66 drain66 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe67 drain drain67 0
xunit67 drain67 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe68 drain drain68 0
xunit68 drain68 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe69 drain drain69 0
xunit69 drain69 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe70 drain drain70 0
xunit70 drain70 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe71 drain drain71 0
xunit71 drain71 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe72 drain drain72 0
xunit72 drain72 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe73 drain drain73 0
xunit73 drain73 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe74 drain drain74 0
xunit74 drain74 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe75 drain drain75 0
xunit75 drain75 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe76 drain drain76 0
xunit76 drain76 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe77 drain drain77 0
xunit77 drain77 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe78 drain drain78 0
xunit78 drain78 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe79 drain drain79 0
xunit79 drain79 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe80 drain drain80 0
xunit80 drain80 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe81 drain drain81 0
xunit81 drain81 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe82 drain drain82 0
xunit82 drain82 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe83 drain drain83 0
xunit83 drain83 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe84 drain drain84 0
xunit84 drain84 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe85 drain drain85 0
xunit85 drain85 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe86 drain drain86 0
xunit86 drain86 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe87 drain drain87 0
xunit87 drain87 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe88 drain drain88 0
xunit88 drain88 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe89 drain drain89 0
xunit89 drain89 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe90 drain drain90 0
xunit90 drain90 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe91 drain drain91 0
xunit91 drain91 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe92 drain drain92 0
xunit92 drain92 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe93 drain drain93 0
xunit93 drain93 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe94 drain drain94 0
xunit94 drain94 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe95 drain drain95 0
xunit95 drain95 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe96 drain drain96 0
xunit96 drain96 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe97 drain drain97 0
xunit97 drain97 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe98 drain drain98 0
xunit98 drain98 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe99 drain drain99 0
xunit99 drain99 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe100 drain drain100 0
xunit100 drain100 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe101 drain drain101 0
xunit101 drain101 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe102 drain drain102 0
xunit102 drain102 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe103 drain drain103 0
xunit103 drain103 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe104 drain drain104 0
xunit104 drain104 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe105 drain drain105 0
xunit105 drain105 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe106 drain drain106 0
xunit106 drain106 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe107 drain drain107 0
xunit107 drain107 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe108 drain drain108 0
xunit108 drain108 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe109 drain drain109 0
xunit109 drain109 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe110 drain drain110 0
xunit110 drain110 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe111 drain drain111 0
xunit111 drain111 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe112 drain drain112 0
xunit112 drain112 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe113 drain drain113 0
xunit113 drain113 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe114 drain drain114 0
xunit114 drain114 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe115 drain drain115 0
xunit115 drain115 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe116 drain drain116 0
xunit116 drain116 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe117 drain drain117 0
xunit117 drain117 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe118 drain drain118 0
xunit118 drain118 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe119 drain drain119 0
xunit119 drain119 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe120 drain drain120 0
xunit120 drain120 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe121 drain drain121 0
xunit121 drain121 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe122 drain drain122 0
xunit122 drain122 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe123 drain drain123 0
xunit123 drain123 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe124 drain drain124 0
xunit124 drain124 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe125 drain drain125 0
xunit125 drain125 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe126 drain drain126 0
xunit126 drain126 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe127 drain drain127 0
xunit127 drain127 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe128 drain drain128 0
xunit128 drain128 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe129 drain drain129 0
xunit129 drain129 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe130 drain drain130 0
xunit130 drain130 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe131 drain drain131 0
xunit131 drain131 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe132 drain drain132 0
xunit132 drain132 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe133 drain drain133 0
xunit133 drain133 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe134 drain drain134 0
xunit134 drain134 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe135 drain drain135 0
xunit135 drain135 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe136 drain drain136 0
xunit136 drain136 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe137 drain drain137 0
xunit137 drain137 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe138 drain drain138 0
xunit138 drain138 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe139 drain drain139 0
xunit139 drain139 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe140 drain drain140 0
xunit140 drain140 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe141 drain drain141 0
xunit141 drain141 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe142 drain drain142 0
xunit142 drain142 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe143 drain drain143 0
xunit143 drain143 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe144 drain drain144 0
xunit144 drain144 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe145 drain drain145 0
xunit145 drain145 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe146 drain drain146 0
xunit146 drain146 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe147 drain drain147 0
xunit147 drain147 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe148 drain drain148 0
xunit148 drain148 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe149 drain drain149 0
xunit149 drain149 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe150 drain drain150 0
xunit150 drain150 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe151 drain drain151 0
xunit151 drain151 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe152 drain drain152 0
xunit152 drain152 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe153 drain drain153 0
xunit153 drain153 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe154 drain drain154 0
xunit154 drain154 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe155 drain drain155 0
xunit155 drain155 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe156 drain drain156 0
xunit156 drain156 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe157 drain drain157 0
xunit157 drain157 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe158 drain drain158 0
xunit158 drain158 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe159 drain drain159 0
xunit159 drain159 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe160 drain drain160 0
xunit160 drain160 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe161 drain drain161 0
xunit161 drain161 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe162 drain drain162 0
xunit162 drain162 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe163 drain drain163 0
xunit163 drain163 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe164 drain drain164 0
xunit164 drain164 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe165 drain drain165 0
xunit165 drain165 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe166 drain drain166 0
xunit166 drain166 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe167 drain drain167 0
xunit167 drain167 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe168 drain drain168 0
xunit168 drain168 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe169 drain drain169 0
xunit169 drain169 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe170 drain drain170 0
xunit170 drain170 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe171 drain drain171 0
xunit171 drain171 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe172 drain drain172 0
xunit172 drain172 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe173 drain drain173 0
xunit173 drain173 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe174 drain drain174 0
xunit174 drain174 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe175 drain drain175 0
xunit175 drain175 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe176 drain drain176 0
xunit176 drain176 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe177 drain drain177 0
xunit177 drain177 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe178 drain drain178 0
xunit178 drain178 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe179 drain drain179 0
xunit179 drain179 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe180 drain drain180 0
xunit180 drain180 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe181 drain drain181 0
xunit181 drain181 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe182 drain drain182 0
xunit182 drain182 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe183 drain drain183 0
xunit183 drain183 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe184 drain drain184 0
xunit184 drain184 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe185 drain drain185 0
xunit185 drain185 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe186 drain drain186 0
xunit186 drain186 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe187 drain drain187 0
xunit187 drain187 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe188 drain drain188 0
xunit188 drain188 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe189 drain drain189 0
xunit189 drain189 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe190 drain drain190 0
xunit190 drain190 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe191 drain drain191 0
xunit191 drain191 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe192 drain drain192 0
xunit192 drain192 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe193 drain drain193 0
xunit193 drain193 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe194 drain drain194 0
xunit194 drain194 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe195 drain drain195 0
xunit195 drain195 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe196 drain drain196 0
xunit196 drain196 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe197 drain drain197 0
xunit197 drain197 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe198 drain drain198 0
xunit198 drain198 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
vprobe199 drain drain199 0
xunit199 drain199 gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8

.control
op
let total = 0
let square = 0
let index = 0
while index < 200
  let current = i(vprobe{$&index})
  let total = total + current
  let square = square + current * current
  let index = index + 1
end
let mean_na = 1e9 * total / 200
let sigma_pct = 100 * sqrt(square / 200 - (total / 200) ^ 2) / (total / 200)
print mean_na sigma_pct
.endc
.end
