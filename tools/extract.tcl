# Drawn block extraction

# Read the cell and folder from the environment, since magic takes no script arguments
set cell $env(EXTRACT_CELL)
set layout $env(EXTRACT_LAYOUT)

crashbackups stop
drc off
if {[catch {
    # Load the drawn block and flatten it
    addpath $layout
    load $cell
    cellname rename $cell ${cell}_drawn
    select top cell
    expand
    flatten $cell
    load $cell

    # Extract capacitance only, as one flat subcircuit with the port labels as its pins
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.spice
} problem]} {
    puts "extract: $problem"
    quit -noprompt
}
puts "extract: $cell.spice written"
quit -noprompt
