# Sourced by the table generators, never run.

# One row of a list-table; an empty cell is a bare dash
table_row() {
    local cell first=1
    for cell in "$@"; do
        if [ $first -eq 1 ]; then printf '   * -'; first=0; else printf '     -'; fi
        [ -n "$cell" ] && printf ' %s' "$cell"
        printf '\n'
    done
}
