#!/usr/bin/env bash
# installs what the tests use on a fresh machine, then runs them
set -euo pipefail
cd "$(dirname "$0")/.."

if ! command -v make >/dev/null; then
    apt-get update -qq
    apt-get install -y -qq make
fi
command -v signoff >/dev/null || { echo "signoff is not installed on this machine" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "ngspice is not installed on this machine" >&2; exit 1; }
command -v openroad >/dev/null || { echo "openroad is not installed on this machine" >&2; exit 1; }

# rustup and cargo run under make, which chooses the toolchain
make toolchain
python3 -m pip install --quiet --disable-pip-version-check klayout pytest numpy scipy matplotlib

make test
