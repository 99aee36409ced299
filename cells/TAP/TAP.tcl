devices::begin TAP $template::tap_sites
devices::finish [list [template::ties 0]]
