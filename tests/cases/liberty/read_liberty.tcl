# Read a written library in OpenSTA
read_liberty $env(FSIG_LIBERTY)
puts "fsig: [llength [get_lib_cells */*]] cells read"
