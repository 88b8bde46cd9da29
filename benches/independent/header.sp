* the kit's own mismatch section, one seed a process
.lib {library} {section}
.option seed={seed}
.temp {temp}
.param vdd={vdd}
