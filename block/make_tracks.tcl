# pin grid of the row template on Metal1 and Metal2
make_tracks Metal1 -x_offset $template::column_offset -x_pitch $template::site_width \
    -y_offset 0 -y_pitch $template::track_pitch
make_tracks Metal2 -x_offset $template::column_offset -x_pitch $template::site_width \
    -y_offset 0 -y_pitch $template::track_pitch

# upper layers at the kit's pitch and offset
set tech [[ord::get_db] getTech]
foreach name {Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
    set layer [$tech findLayer $name]
    set pitch [ord::dbu_to_microns [$layer getPitch]]
    set offset [ord::dbu_to_microns [$layer getOffset]]
    make_tracks $name -x_offset $offset -x_pitch $pitch -y_offset $offset -y_pitch $pitch
}
