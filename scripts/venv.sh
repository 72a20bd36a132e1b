# Sourced by .ci/run and scripts/zavsat: make .venv with Python >= 3.11 and install
# zavsat with numpy, scipy, lmfit, pandas, matplotlib and pytest from PyPI.
# Works with an empty HOME (pip's cache goes under it, or nowhere).
zavsat_python() {
  local c
  for c in python3.11 python3 /usr/bin/python3.11 /usr/bin/python3; do
    if command -v "$c" >/dev/null 2>&1 && "$c" -c 'import sys, venv, ensurepip; assert sys.version_info >= (3, 11)' >/dev/null 2>&1; then
      echo "$c"; return 0
    fi
  done
  return 1
}

zavsat_venv() {
  local root="$1" py
  if [ ! -x "$root/.venv/bin/python" ]; then
    if ! py=$(zavsat_python); then
      echo "no Python >= 3.11 with venv; installing Debian's python3-venv" >&2
      apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3 python3-venv python3-pip >/dev/null
      py=$(zavsat_python) || { echo "ERROR: no usable Python >= 3.11" >&2; return 1; }
    fi
    "$py" -m venv "$root/.venv"
  fi
  # install only when pyproject.toml (the package and its dependencies) changed since the last install
  local stamp="$root/.venv/.zavsat-installed" want
  want=$(sha256sum "$root/pyproject.toml" | cut -d' ' -f1)
  if [ "$(cat "$stamp" 2>/dev/null)" != "$want" ] || ! "$root/.venv/bin/python" -c 'import zavsat' 2>/dev/null; then
    "$root/.venv/bin/python" -m pip install -q --disable-pip-version-check -e "$root[test]" && echo "$want" > "$stamp"
  fi
}
