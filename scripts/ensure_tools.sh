#!/usr/bin/env bash
# Check (and where Debian has it, install) the external tools the flow calls. One line per problem.
set -u
missing=0
need() {  # need <command> <debian package or ''> <hint>
  command -v "$1" >/dev/null 2>&1 && return 0
  if [ -n "$2" ] && [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
    echo "installing $2 for '$1'..."
    { apt-get update -qq && apt-get install -y -qq "$2"; } >/dev/null 2>&1 && command -v "$1" >/dev/null 2>&1 && return 0
  fi
  echo "error: '$1' not found -> $3"; missing=1
}
need ngspice ngspice "install ngspice 45 with OSDI support and put it on PATH"
need klayout klayout "install KLayout 0.30 and put it on PATH"
if [ ! -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2/libs.tech" ]; then
  echo "error: IHP SG13G2 kit not found under PDK_ROOT='${PDK_ROOT:-}' -> install the IHP Open PDK and export PDK_ROOT"; missing=1
fi
exit $missing
