#!/usr/bin/env bash
# installs what the tests use on a fresh machine, then runs them
set -euo pipefail
cd "$(dirname "$0")/.."

# an empty HOME hides rustup's default toolchain, which this machine keeps in /root/.rustup
if [ -z "${RUSTUP_HOME:-}" ] && [ ! -d "${HOME:-/nonexistent}/.rustup" ] && [ -d /root/.rustup ]; then
    export RUSTUP_HOME=/root/.rustup
fi

if ! command -v make >/dev/null; then
    apt-get update -qq
    apt-get install -y -qq make
fi
command -v signoff >/dev/null || { echo "signoff is not installed on this machine" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "ngspice is not installed on this machine" >&2; exit 1; }
installed=$(rustup component list --installed)
for component in rustfmt clippy; do
    grep -q "^$component" <<< "$installed" || rustup component add "$component"
done
cargo fetch --locked
python3 -m pip install --quiet --disable-pip-version-check klayout pytest numpy scipy

make test
