# run by lef_read.py, which reads the lef_read lines and every message of OpenROAD
set db [ord::get_db]

read_lef -tech $::env(LEF_READ_TECH)
puts "lef_read tech [llength [[$db getTech] getLayers]]"

foreach path [split $::env(LEF_READ_FILES) "\n"] {
    puts "lef_read start $path"
    set known [$db getLibs]
    if {[catch {read_lef -library $path}]} {
        puts "lef_read refused $path"
        continue
    }
    foreach lib [$db getLibs] {
        if {[lsearch -exact $known $lib] >= 0} {
            continue
        }
        foreach master [$lib getMasters] {
            set pins [llength [$master getMTerms]]
            set obstructions [llength [$master getObstructions]]
            puts "lef_read macro [$master getName] $pins $obstructions $path"
        }
    }
    puts "lef_read read $path"
}

puts "lef_read done"
