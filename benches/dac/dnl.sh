#!/bin/sh
# DNL of the fractions that dac.sp wrote, by the project's dnl tool
set -e
tool=build/tools/dnl
if [ ! -x "$tool" ]; then
  echo "error: $tool is not built (make tools)" >&2
  exit 1
fi
exec "$tool" --codes "$SIGNOFF_DIR/dac_codes.txt"
