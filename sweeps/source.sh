# sourced by the sweep scripts: record_source FILE writes the commit the sweep runs on,
# marked when the checkout has uncommitted changes, for sweeps/table.py
record_source() {
  local commit
  commit=$(git rev-parse --short HEAD)
  [ -z "$(git status --porcelain --untracked-files=no)" ] || commit="$commit with uncommitted changes"
  mkdir -p "$(dirname "$1")"
  echo "$commit" >"$1"
}

# start_sweep DIR empties DIR for a sweep's logs and records the commit in DIR/SOURCE
start_sweep() {
  rm -rf "$1"
  mkdir -p "$1"
  record_source "$1/SOURCE"
}
