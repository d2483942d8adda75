# Picture of the core's layout for the documents: make picture runs it in Magic after make layout. Magic plots
# the GDS to a PNM image, which we write out again as a PNG with a comment naming its source (Tcl's zlib gives
# the compression and the chunk checksums).

set source build/layout/rx_core.gds
set image doc/rx_core_layout.png
set width 900

proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

# P6 header: magic, width, height, maximum value, then the RGB bytes
proc read_pnm {file} {
    set stream [open $file rb]
    set data [read $stream]
    close $stream
    if {![regexp {^P6\s+(\d+)\s+(\d+)\s+255\s} $data header columns rows]} {
        error "$file is not a binary PNM image"
    }
    set pixels [string range $data [string length $header] end]
    if {[string length $pixels] != $columns * $rows * 3} {
        error "$file holds [string length $pixels] bytes for $columns x $rows pixels"
    }
    return [list $columns $rows $pixels]
}

proc write_png {file columns rows pixels comment} {
    set lines ""
    set stride [expr {$columns * 3}]
    for {set row 0} {$row < $rows} {incr row} {
        append lines \x00 [string range $pixels [expr {$row * $stride}] [expr {($row + 1) * $stride - 1}]]
    }
    set png \x89PNG\r\n\x1a\n
    append png [chunk IHDR [binary format IIccccc $columns $rows 8 2 0 0 0]]
    append png [chunk tEXt Comment\x00$comment]
    append png [chunk IDAT [zlib compress $lines 9]]
    append png [chunk IEND ""]
    set stream [open $file wb]
    puts -nonewline $stream $png
    close $stream
}

if {[catch {
    gds read $source
    load rx_core
    select top cell
    expand
    plot pnm build/layout/rx_core.pnm $width
    lassign [read_pnm build/layout/rx_core.pnm] columns rows pixels
    set commit [exec git rev-parse --short HEAD]
    write_png $image $columns $rows $pixels "rx_core layout, drawn by layout/rx_core.tcl at $commit; made by layout/picture.tcl"
} err]} {
    puts stderr "picture: $err"
    exit 1
}
quit -noprompt
