#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# build output goes to stderr, so stdout carries only the cases and figures
make --no-print-directory -f make/model.mk build/bin/logic_bench >&2
build/bin/logic_bench tests/cases/model
