# Each case copies the kit's rule file, replaces every `find` with `replace`
# and expects the error to name `error`. Cases under [[load]] must stop the
# rule reader, cases under [[plan]] a contact plan of `layer`, and cases
# under [[ring]] a tap ring of type `tap`.

[[load]]
name    = "ct.2 renamed"
file    = "deck"
find    = '.output("ct.2", "ct.2 :'
replace = '.output("ct.2x", "ct.2x :'
error   = "rule ct.2 not found"

[[load]]
name    = "li.5 renamed"
file    = "deck"
find    = '.output("li.5", "li.5 :'
replace = '.output("li.05", "li.05 :'
error   = "rule li.5 not found"

[[load]]
name    = "ct.2 number garbled"
file    = "deck"
find    = "min. mcon spacing : 0.19um"
replace = "min. mcon spacing : 0.1.9um"
error   = "rule ct.2"

[[load]]
name    = "m1.5 number dropped"
file    = "deck"
find    = "enclosure of mcon of 2 adjacent edges : 0.06um"
replace = "enclosure of mcon of 2 adjacent edges"
error   = "rule m1.5"

[[load]]
name    = "li1 on another datatype"
file    = "deck"
find    = 'li_wildcard = "67/20"'
replace = 'li_wildcard = "67/21"'
error   = "li as 67/21"

[[load]]
name    = "licon declared under another name"
file    = "deck"
find    = "licon = polygons(66, 44)"
replace = "cont = polygons(66, 44)"
error   = "no layer licon"

[[load]]
name    = "licon.7 renamed"
file    = "tech"
find    = '(licon.7)"'
replace = '(licon.77)"'
error   = "rule licon.7 not found"

[[load]]
name    = "nsd.5b renamed"
file    = "tech"
find    = '(nsd.5b)"'
replace = '(nsd.5)"'
error   = "rule nsd.5b not found"

[[load]]
name    = "licon.5c number garbled"
file    = "tech"
find    = "npd,npass,nfetlvt,rnd 60 directional"
replace = "npd,npass,nfetlvt,rnd 6O directional"
error   = "rule licon.5c"

[[load]]
name    = "licon.1 with two values"
file    = "tech"
find    = "width ndc/li 170"
replace = "width ndc/li 160"
error   = "licon.1 has several values"

[[load]]
name    = "DRC distances not in nm"
file    = "tech"
find    = " scalefactor 10 \n cifstyle drc"
replace = " scalefactor 20 \n cifstyle drc"
error   = "scalefactor"

[[load]]
name    = "cifoutput section renamed"
file    = "tech"
find    = "\ncifoutput\n"
replace = "\ncif_output\n"
error   = "no cifoutput section"

[[plan]]
name    = "licon.7 above the tap default"
file    = "tech"
find    = "120 directional"
replace = "130 directional"
layer   = "psubdiffcont"
error   = "below rule licon.7"

[[plan]]
name    = "ct.2 above the mcon default"
file    = "deck"
find    = "min. mcon spacing : 0.19um"
replace = "min. mcon spacing : 0.20um"
layer   = "mcon"
error   = "below rule ct.2"

[[plan]]
name    = "ct.1_b below the mcon size"
file    = "deck"
find    = "maximum length of mcon : 0.17um"
replace = "maximum length of mcon : 0.165um"
layer   = "mcon"
error   = "above rule ct.1_b"

[[plan]]
name    = "li.5 above the li1 default"
file    = "deck"
find    = "li enclosure of licon of 2 adjacent edges : 0.08um"
replace = "li enclosure of licon of 2 adjacent edges : 0.085um"
layer   = "ndiffc"
error   = "below rule li.5"

[[ring]]
name    = "diff/tap.10 above the nwell default"
file    = "tech"
find    = "surround *nsd allnwell 180 absence_illegal"
replace = "surround *nsd allnwell 185 absence_illegal"
tap     = "n"
error   = "below rule diff/tap.10"

[[ring]]
name    = "nsd.5b above the implant default"
file    = "tech"
find    = "nsd)/a 125 ~(*"
replace = "nsd)/a 130 ~(*"
tap     = "n"
error   = "below rule nsd.5b"

[[ring]]
name    = "psd.5b above the implant default"
file    = "tech"
find    = "psd)/a 125 ~(*"
replace = "psd)/a 130 ~(*"
tap     = "p"
error   = "below rule psd.5b"

[[ring]]
name    = "li.5 above the li1 default"
file    = "deck"
find    = "li enclosure of licon of 2 adjacent edges : 0.08um"
replace = "li enclosure of licon of 2 adjacent edges : 0.085um"
tap     = "p"
error   = "below rule li.5"

[[ring]]
name    = "licon.2 above the licon space"
file    = "deck"
find    = "licon.2: min. licon spacing in periphery : 0.17um"
replace = "licon.2: min. licon spacing in periphery : 0.175um"
tap     = "p"
error   = "below rule licon.2"

[[ring]]
name    = "licon.5b above the tap's space to butting diffusion"
file    = "tech"
find    = "nontap 60 touching_illegal"
replace = "nontap 65 touching_illegal"
tap     = "n"
error   = "below rule licon.5b"
